* TX driver leg
.subckt tx_driver_leg in pu pd out vdd vss scale=1

* Invert the pull-down enable
* 0.5 um: static code input, size is irrelevant
xmpi pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.3 um: static code input
xmni pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Gate the pull-up with its enable
* 2.4 um a unit: turns the output PMOS off within 12 ps of the NMOS turning on. At 1.2 um its gate
* rose 38 ps behind the NMOS gate, so the falling pad edge was half as steep as the rising one.
xmpa gp in vdd vdd sg13_lv_pmos w={scale*2.4u} l=0.13u ng={scale}
* 1.2 um a unit: holds the PMOS off when disabled
xmpb gp pu vdd vdd sg13_lv_pmos w={scale*1.2u} l=0.13u ng={scale}
* 1.4 um a unit: stacked pair, pulls the PMOS gate low as fast as the NOR rises
xmna gp in nsa vss sg13_lv_nmos w={scale*1.4u} l=0.13u ng={scale}
* 1.4 um a unit: lower device of the stack
xmnb nsa pu vss vss sg13_lv_nmos w={scale*1.4u} l=0.13u ng={scale}

* Gate the pull-down with its enable
* Keep the data device next to the output and the static disable device at the rail. The other order
* let the inner node drift by leakage during long runs of ones and moved the falling pad edge by 26 ps.
* 3 um a unit: stacked PMOS pair, sized so the falling pad edge keeps up with the rising one
xmpc gn in psa vdd sg13_lv_pmos w={scale*3u} l=0.13u ng={scale}
* 3 um a unit: disable device at the rail
xmpd psa pdb vdd vdd sg13_lv_pmos w={scale*3u} l=0.13u ng={scale}
* 1 um a unit: turns the output NMOS off before the PMOS comes on
xmnc gn in vss vss sg13_lv_nmos w={scale*1u} l=0.13u ng={scale}
* 0.5 um a unit: holds the NMOS off when disabled
xmnd gn pdb vss vss sg13_lv_nmos w={scale*0.5u} l=0.13u ng={scale}

* Pull up through rppd
* 8 um a unit: about a fifth of the 1.5 kohm unit leg at VDD/2
xmpout mp gp vdd vdd sg13_lv_pmos w={scale*8u} l=0.13u ng={scale}
* 1.2 kohm a unit: sets the leg so the impedance tracks rppd
xrpu mp out vss rppd w={scale*1u} l=4.4u

* Pull down through rppd
* 3 um a unit: about a fifth of the 1.5 kohm unit leg at VDD/2
xmnout mn gn vss vss sg13_lv_nmos w={scale*3u} l=0.13u ng={scale}
* 1.2 kohm a unit: same resistor as the pull-up
xrpd out mn vss rppd w={scale*1u} l=4.4u

.ends tx_driver_leg
