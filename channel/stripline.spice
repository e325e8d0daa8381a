* Coupled build-up stripline, 25 mm

* Skin loss, one section
* Each R-L pair turns resistive above its corner, so the corners at half-decade
* steps give R rising as sqrt(f) from 100 MHz to 20 GHz within 0.3%.
.subckt stripline_skin a b params: rdc=1 rs=1e-4
.param twopi=6.283185307
rdc a n0 {rdc}
r1 n0 n1 {rs*1.342*sqrt(10**7.5)}
l1 n0 n1 {rs*1.342*sqrt(10**7.5)/(twopi*10**7.5)}
r2 n1 n2 {rs*0.412*sqrt(10**8)}
l2 n1 n2 {rs*0.412*sqrt(10**8)/(twopi*10**8)}
r3 n2 n3 {rs*0.534*sqrt(10**8.5)}
l3 n2 n3 {rs*0.534*sqrt(10**8.5)/(twopi*10**8.5)}
r4 n3 n4 {rs*0.511*sqrt(10**9)}
l4 n3 n4 {rs*0.511*sqrt(10**9)/(twopi*10**9)}
r5 n4 n5 {rs*0.527*sqrt(10**9.5)}
l5 n4 n5 {rs*0.527*sqrt(10**9.5)/(twopi*10**9.5)}
r6 n5 n6 {rs*0.491*sqrt(10**10)}
l6 n5 n6 {rs*0.491*sqrt(10**10)/(twopi*10**10)}
r7 n6 b {rs*0.701*sqrt(10**10.5)}
l7 n6 b {rs*0.701*sqrt(10**10.5)/(twopi*10**10.5)}
.ends stripline_skin

* Dielectric loss, one section
* Each G-C branch conducts above its corner, so G rises in proportion to f
* from 300 MHz to 20 GHz within 0.1%, as a constant loss tangent needs.
.subckt stripline_dielectric a ref params: cd=1f
.param twopi=6.283185307
c1 a n1 {cd*1.14}
r1 n1 ref {1/(twopi*10**8*cd*1.14)}
c2 a n2 {cd*0.71}
r2 n2 ref {1/(twopi*10**8.5*cd*0.71)}
c3 a n3 {cd*0.733}
r3 n3 ref {1/(twopi*10**9*cd*0.733)}
c4 a n4 {cd*0.732}
r4 n4 ref {1/(twopi*10**9.5*cd*0.732)}
c5 a n5 {cd*0.739}
r5 n5 ref {1/(twopi*10**10*cd*0.739)}
c6 a n6 {cd*0.67}
r6 n6 ref {1/(twopi*10**10.5*cd*0.67)}
c7 a n7 {cd*1.227}
r7 n7 ref {1/(twopi*10**11*cd*1.227)}
.ends stripline_dielectric

* One section of the three lines
.subckt stripline_section in1 in2 in3 out1 out2 out3 ref
+ params: z0=50 tdsec=20p lumped=0.2 kl=0.07 kc=0.05 rdc=1 rs=1e-4 tand=0.015
.param lsec={z0*tdsec} csec={tdsec/z0}
.param lx={lumped*lsec} cx={lumped*csec} cm={kc*csec} cd={tand*csec}
* Take out the 3.7 cd that the dielectric branches still add at 1 GHz, so the
* line keeps its impedance there.
.param cdie={3.7*cd}

* Series loss
xskin1 in1 a1 stripline_skin rdc={rdc} rs={rs}
xskin2 in2 a2 stripline_skin rdc={rdc} rs={rs}
xskin3 in3 a3 stripline_skin rdc={rdc} rs={rs}

* Coupled inductance
* A fifth of L holds the 7% mutual inductance at k = 0.35.
lc1 a1 b1 {lx}
lc2 a2 b2 {lx}
lc3 a3 b3 {lx}
k12 lc1 lc2 {kl/lumped}
k23 lc2 lc3 {kl/lumped}

* Shunt capacitance
* mutual capacitance between neighbours
cm12 b1 b2 {cm}
cm23 b2 b3 {cm}
* Outer lines have one neighbour and the victim two, so every line totals C.
cg1 b1 ref {cx-cm-cdie}
cg2 b2 ref {cx-2*cm-cdie}
cg3 b3 ref {cx-cm-cdie}
xdie1 b1 ref stripline_dielectric cd={cd}
xdie2 b2 ref stripline_dielectric cd={cd}
xdie3 b3 ref stripline_dielectric cd={cd}

* Lossless delay
* rest of L and C at the same impedance
t1 b1 ref out1 ref z0={z0} td={(1-lumped)*tdsec} rel=10
t2 b2 ref out2 ref z0={z0} td={(1-lumped)*tdsec} rel=10
t3 b3 ref out3 ref z0={z0} td={(1-lumped)*tdsec} rel=10
.ends stripline_section

* Whole line
* Line 2 is the victim, lines 1 and 3 its neighbours at 100 um spacing.
.subckt stripline3 in1 in2 in3 out1 out2 out3 ref

* Line values for 25 mm
* The lossless part has 135 ps of delay. Conductor loss adds about 35 ps at
* 1 GHz, for 170 ps in all (6.8 ps/mm).
.param delay=135p z0=50
* DC resistance 1.2 ohm/mm
.param rdc=30
* skin resistance in ohm/sqrt(Hz), 47 ohm at 1 GHz
.param rskin=1.5e-3
* loss tangent of the build-up film
.param tand=0.015
* mutual inductance and capacitance at 100 um spacing, as fractions of L and C
.param kl=0.07 kc=0.05
* Cut into 8 sections of 17 ps, which puts the section resonance near 30 GHz,
* above the 20 GHz that any bench uses.
.param sections=8
.param tdsec={delay/sections} rsec={rdc/sections} rssec={rskin/sections}

xs1 in1 in2 in3 m11 m12 m13 ref stripline_section
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs2 m11 m12 m13 m21 m22 m23 ref stripline_section
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs3 m21 m22 m23 m31 m32 m33 ref stripline_section
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs4 m31 m32 m33 m41 m42 m43 ref stripline_section
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs5 m41 m42 m43 m51 m52 m53 ref stripline_section
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs6 m51 m52 m53 m61 m62 m63 ref stripline_section
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs7 m61 m62 m63 m71 m72 m73 ref stripline_section
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs8 m71 m72 m73 out1 out2 out3 ref stripline_section
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
.ends stripline3

* One section of four lines
.subckt stripline_section4 in1 in2 in3 in4 out1 out2 out3 out4 ref
+ params: z0=50 tdsec=20p lumped=0.2 kl=0.07 kc=0.05 rdc=1 rs=1e-4 tand=0.015
.param lsec={z0*tdsec} csec={tdsec/z0}
.param lx={lumped*lsec} cx={lumped*csec} cm={kc*csec} cd={tand*csec}
.param cdie={3.7*cd}

* Series loss
xskin1 in1 a1 stripline_skin rdc={rdc} rs={rs}
xskin2 in2 a2 stripline_skin rdc={rdc} rs={rs}
xskin3 in3 a3 stripline_skin rdc={rdc} rs={rs}
xskin4 in4 a4 stripline_skin rdc={rdc} rs={rs}

* Coupled inductance
lc1 a1 b1 {lx}
lc2 a2 b2 {lx}
lc3 a3 b3 {lx}
lc4 a4 b4 {lx}
k12 lc1 lc2 {kl/lumped}
k23 lc2 lc3 {kl/lumped}
k34 lc3 lc4 {kl/lumped}

* Shunt capacitance
cm12 b1 b2 {cm}
cm23 b2 b3 {cm}
cm34 b3 b4 {cm}
cg1 b1 ref {cx-cm-cdie}
cg2 b2 ref {cx-2*cm-cdie}
cg3 b3 ref {cx-2*cm-cdie}
cg4 b4 ref {cx-cm-cdie}
xdie1 b1 ref stripline_dielectric cd={cd}
xdie2 b2 ref stripline_dielectric cd={cd}
xdie3 b3 ref stripline_dielectric cd={cd}
xdie4 b4 ref stripline_dielectric cd={cd}

* Lossless delay
t1 b1 ref out1 ref z0={z0} td={(1-lumped)*tdsec} rel=10
t2 b2 ref out2 ref z0={z0} td={(1-lumped)*tdsec} rel=10
t3 b3 ref out3 ref z0={z0} td={(1-lumped)*tdsec} rel=10
t4 b4 ref out4 ref z0={z0} td={(1-lumped)*tdsec} rel=10
.ends stripline_section4

* Whole line of four
* Lines 2 and 3 carry a differential pair, and lines 1 and 4 are the pair's
* outer neighbours, so both legs see one neighbour on each side.
.subckt stripline4 in1 in2 in3 in4 out1 out2 out3 out4 ref

* Line values for 25 mm, as stripline3
.param delay=135p z0=50
.param rdc=30
.param rskin=1.5e-3
.param tand=0.015
.param kl=0.07 kc=0.05
.param sections=8
.param tdsec={delay/sections} rsec={rdc/sections} rssec={rskin/sections}

xs1 in1 in2 in3 in4 m11 m12 m13 m14 ref stripline_section4
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs2 m11 m12 m13 m14 m21 m22 m23 m24 ref stripline_section4
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs3 m21 m22 m23 m24 m31 m32 m33 m34 ref stripline_section4
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs4 m31 m32 m33 m34 m41 m42 m43 m44 ref stripline_section4
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs5 m41 m42 m43 m44 m51 m52 m53 m54 ref stripline_section4
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs6 m51 m52 m53 m54 m61 m62 m63 m64 ref stripline_section4
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs7 m61 m62 m63 m64 m71 m72 m73 m74 ref stripline_section4
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
xs8 m71 m72 m73 m74 out1 out2 out3 out4 ref stripline_section4
+ z0={z0} tdsec={tdsec} kl={kl} kc={kc} rdc={rsec} rs={rssec} tand={tand}
.ends stripline4
