Pad capacitance
.include header.spice
.include cells.spice
.include levels/params.spice

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Probes at VDD/2
* A 1 mV ac source sits on the pad with no source resistance because it
* measures the capacitance and drives nothing.
vprobe probe 0 dc {vdd/2} ac 1m
vsense probe padnode 0
xpad padnode vdd vss pad
vprobed probed 0 dc {vdd/2} ac 1m
vsensed probed diodenode 0
xdup vdd diodenode vss diodevdd_2kv
xddown vdd diodenode vss diodevss_2kv

* Probes at the ends of the RX swing
vprobelow probelow 0 dc {vdd/2-0.3} ac 1m
vsenselow probelow padlow 0
xpadlow padlow vdd vss pad
vprobehigh probehigh 0 dc {vdd/2+0.3} ac 1m
vsensehigh probehigh padhigh 0
xpadhigh padhigh vdd vss pad

.control
set num_threads=1
ac lin 1 100meg 100meg

* Capacitance from the probe current
let conversion = 1e15 / (2 * pi * 100e6 * 1e-3)
let pad_cap_ff = imag(i(vsense)) * conversion
let diode_cap_ff = imag(i(vsensed)) * conversion
let pad_cap_low_ff = imag(i(vsenselow)) * conversion
let pad_cap_high_ff = imag(i(vsensehigh)) * conversion
echo "pad_cap_ff = $&pad_cap_ff"
echo "diode_cap_ff = $&diode_cap_ff"
echo "pad_cap_low_ff = $&pad_cap_low_ff"
echo "pad_cap_high_ff = $&pad_cap_high_ff"
.endc
.end
