Front end timing measure with an output edge missing
* expect: fail
vsupply vdd 0 1.2
vref ref 0 0.6
vcap capin 0 pwl(0 0.4 1n 0.4 1.1n 0.8)
ccap capin 0 70f
vpad pad 0 pwl(0.000p 0.4000 4450.000p 0.4000 4550.000p 0.8000 6450.000p 0.8000 6562.500p 0.3500 8437.500p 0.3500 8562.500p 0.8500 10437.500p 0.8500 10537.500p 0.4500 12462.500p 0.4500 12537.500p 0.7500 14462.500p 0.7500 14550.000p 0.4000)
vfront front 0 pwl(0.000p 0.0000 4595.000p 0.0000 4605.000p 1.2000 6585.000p 1.2000 6595.000p 0.0000 10600.000p 0.0000 10610.000p 0.0000 12590.000p 0.0000 12600.000p 1.2000 14570.000p 1.2000 14580.000p 0.0000)
.tran 1p 16.5n
.csparam min_edges=6
.include benches/blocks/frontend_timing_meas.spice
.end
