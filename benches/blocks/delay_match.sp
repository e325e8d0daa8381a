Delay inverter in the data path against the clock leaf
.include header.spice
.include cells.spice
.include levels/params.spice

* Supply
vsupply vdd 0 {vdd}

* 1010 at 2 Gb/s and both clock legs 250 ps later, each through 50 ohm
vdata datagen 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
vckp ckpgen 0 pulse(0 {vdd} 0.45n 30p 30p 470p 1n)
vckn ckngen 0 pulse({vdd} 0 0.45n 30p 30p 470p 1n)
rdata datagen datasrc 50
rckp ckpgen ckpsrc 50
rckn ckngen cknsrc 50

* The spine driver's last two stages, one copy in front of each cell
* The MIM stands for the spine wire's share, as in the data path's copy of the driver.
.subckt spine_stage in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2 mid in vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
xm3 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm4 out mid vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
xc1 out vss cap_cmim w=2.8u l=2.8u
.ends spine_stage
xdrivedata datasrc data_in vdd 0 spine_stage
xdriveckp ckpsrc clock_in vdd 0 spine_stage
xdriveckn cknsrc cknleaf vdd 0 spine_stage

* The two instances under test and the other leg's leaf
xdata data_in data_out vdd 0 delay_inverter
xleafp clock_in clock_out vdd 0 delay_inverter
xleafn cknleaf ckn vdd 0 delay_inverter

* Data path load: both samplers' inputs with their latches, the data path's dummy gate and the wire
xse data_out clock_out vdd evenp evenn vdd 0 sampler
xso data_out ckn vdd oddp oddn vdd 0 sampler
xle evenn evenp even evenb vdd 0 sr_latch
xlo oddn oddp odd oddb vdd 0 sr_latch
* 7 um: both data edges within 1.6 ps of the clock leaf at every corner without mismatch
xdummy 0 data_out 0 0 sg13_lv_nmos w=7u l=0.13u ng=1
cwdata data_out 0 {wire_scale*5f}

* Leaf loads: a sampler's clock pin, then the divider's and deserialiser's clock gates and the wire
* 4.5 um and 1.9 um: the lane's clock load cell less the sampler's own tail and reset gates
xpinsnp 0 clock_out 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=2
xpinspp vdd clock_out vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1
cwckp clock_out 0 {wire_scale*8f}
xpinsnn 0 ckn 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=2
xpinspn vdd ckn vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1
cwckn ckn 0 {wire_scale*8f}

.tran 1p 7n 0 5p
.include benches/blocks/delay_match_meas.spice
.end
