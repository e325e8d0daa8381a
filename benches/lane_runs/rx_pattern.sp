saulane RX data path under 1010 and under the characterisation pulse
.include header.spice
.include cells.spice
.include levels/params.spice
.include levels/rx_data.spice
.include channel/stripline.spice

* Two data paths at one code, written by run_pattern
* Each path is fed through the channel, victim in the middle, from a 30 ohm bench driver with 50 ps
* edges and quiet neighbours, as char_rx feeds its paths. Path a carries 1010 at 2 Gb/s and path b
* char_rx's pulse, 1.05 ns high in every 3.8 ns.
.include rx_pattern_paths.spice

.options method=gear
.tran 2p @STOP@ 0 5p

.control
set num_threads=1
set wr_singlescale
echo "rx_pattern: transient"
run
wrdata rx_pattern.txt v(pada) v(xrxa.front) v(xrxa.xline.line1) v(xrxa.xline.line2) v(xrxa.xline.line3) v(xrxa.line4) v(douta) v(padb) v(xrxb.front) v(xrxb.xline.line1) v(xrxb.xline.line2) v(xrxb.xline.line3) v(xrxb.line4) v(doutb)
echo "rx_pattern: done"
.endc
.end
