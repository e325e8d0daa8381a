Channel pulse response and S21 grid
.include header.spice
.include levels/params.spice
.include channel/stripline.spice

* Victim line
* The 2 V source behind 50 ohm sends a 1 V incident pulse, 500 ps wide at
* half height with 20 ps edges, starting at 100 ps.
vsource source 0 dc 0 ac 2 pulse(0 2 100p 20p 20p 480p 1)
rsource source near2 50
rnear1 near1 0 50
rnear3 near3 0 50
xline near1 near2 near3 far1 far2 far3 0 stripline3
rfar1 far1 0 50
rfar2 far2 0 50
rfar3 far3 0 50

.control
set num_threads=1

* S21 on a 5 MHz grid
ac lin 4001 0 20g
let s21 = v(far2)
wrdata channel_s21.txt s21
let points = length(s21)
echo "s21_points = $&points"

* Pulse response
tran 0.5p 30n 0 0.5p
linearize v(far2)
let response = v(far2)
wrdata channel_pulse.txt response
let samples = length(response)
echo "pulse_points = $&samples"
meas tran pulse_peak max response
meas tran pulse_peak_time max_at response
meas tran pulse_tail find response at=10n
.endc
.end
