* Bond pad with ESD
.subckt pad pad vdd vss

* ESD pair
* 2 kV class, the smallest kit pair, 51.8 fF with the down diode at VDD/2
xdup vdd pad vss diodevdd_2kv
* 2 kV class, matches the up diode
xddown vdd pad vss diodevss_2kv

* Pad metal
* The kit's bondpad model is empty, so the pad and its ring are an estimate here.
* 73.2 fF brings the pad to 125 fF at VDD/2. It is not a wire load and stays unscaled.
cmetal pad vss 73.2f

.ends pad
