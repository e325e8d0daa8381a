Delay match measure on known edges, an earlier rise that sets the magnitude and a late fall
* expect: rise_difference_ps = -15
* expect: fall_difference_ps = 5
* expect: delay_difference_ps = 15
vsupply vdd 0 1.2
vdin data_in 0 pwl(0 0 5.09n 0 5.11n 1.2 5.59n 1.2 5.61n 0)
vdout data_out 0 pwl(0 0 5.1150n 0 5.1350n 1.2 5.6350n 1.2 5.6550n 0)
vcin clock_in 0 pwl(0 0 5.34n 0 5.36n 1.2)
vcout clock_out 0 pwl(0 0 5.3800n 0 5.4000n 1.2)
.tran 1p 6.5n
.include benches/blocks/delay_match_meas.spice
.end
