Forwarded clock receiver waking from a park
.include header.spice
.include cells.spice
.include levels/params.spice
.include channel/stripline.spice

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Clock drivers
* Both legs parked low through the operating point, which stands for a long idle, then 1 GHz from
* 3 ns, 30 ohm sources with 50 ps edges.
vckp ckpsrc 0 pwl(0 0 3n 0 3.05n {vdd} 3.5n {vdd} 3.55n 0 4n 0 4.05n {vdd}) r=3.05n
vckn cknsrc 0 pwl(0 0 3.5n 0 3.55n {vdd} 4n {vdd} 4.05n 0 4.5n 0 4.55n {vdd}) r=3.55n
rckp ckpsrc txp 30
rckn cknsrc txn 30
xtxp txp vdd vss pad
xtxn txn vdd vss pad

* Clock pair between two quiet lines
rquiet1 near1 vss 30
rquiet2 near2 vss 30
xquietpad1 far1 vdd vss pad
xquietpad2 far2 vdd vss pad
rfar1 far1 vss 50
rfar2 far2 vss 50
xline near1 txp txn near2 far1 padp padn far2 vss stripline4

* Pads and receiver
xpadp padp vdd vss pad
xpadn padn vdd vss pad
xreceiver padp padn frontp frontn vdd vss clock_receiver
cwp frontp vss {wire_scale*3f}
cwn frontn vss {wire_scale*3f}

* First stage of each leg's buffer
xloadp frontp linep vdd vdd vdd vdd vdd vdd vdd vdd vdd vss deskew_stage
xloadn frontn linen vdd vdd vdd vdd vdd vdd vdd vdd vdd vss deskew_stage

.tran 5p 40n
.include benches/blocks/clock_wake_meas.spice
.end
