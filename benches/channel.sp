Channel S21 and crosstalk
.include header.spice
.include levels/params.spice
.include channel/stripline.spice

* Victim alone
* The 2 V ac source behind 50 ohm sends a 1 V incident wave, so v(b2) is S21.
vvictim srcv 0 dc 0 ac 2
rsv srcv a2 50
rna1 a1 0 50
rna3 a3 0 50
xline a1 a2 a3 b1 b2 b3 0 stripline3
rfb1 b1 0 50
rfb2 b2 0 50
rfb3 b3 0 50

* Clock pair line alone, between its two quiet lines
vpair srcp 0 dc 0 ac 2
rsp srcp e2 50
rne1 e1 0 50
rne3 e3 0 50
rne4 e4 0 50
xquad e1 e2 e3 e4 f1 f2 f3 f4 0 stripline4
rff1 f1 0 50
rff2 f2 0 50
rff3 f3 0 50
rff4 f4 0 50

* Neighbour 1 driven
vaggressor srca 0 dc 0 ac 2
rsa srca c1 50
rnc2 c2 0 50
rnc3 c3 0 50
xpair c1 c2 c3 d1 d2 d3 0 stripline3
rfd1 d1 0 50
rfd2 d2 0 50
rfd3 d3 0 50

.control
set num_threads=1
ac dec 200 10meg 10g

* Figures at 1 GHz
let s21db = db(v(b2))
let s11db = db(v(a2) - 1)
let nextdb = db(v(c2))
let fextdb = db(v(d2))
let groupdelay = -deriv(unwrap(ph(v(b2)))) / (2*pi)
meas ac s21_db find s21db at=1e9
meas ac s11_db find s11db at=1e9
meas ac next_db find nextdb at=1e9
meas ac fext_db find fextdb at=1e9
meas ac delay_1g find groupdelay at=1e9
let loss_db = -s21_db
echo "loss_db = $&loss_db"

* Pair line against the data line
* Both models share every per-line value, so the inner line of the four must lose
* what the victim of the three does.
let pairdb = db(v(f2))
meas ac pair_s21_db find pairdb at=1e9
let pair_loss_db = -pair_s21_db
echo "pair_loss_db = $&pair_loss_db"

* Figures off 1 GHz
meas ac s21_100m_db find s21db at=1e8
meas ac s21_5g_db find s21db at=5e9
meas ac delay_100m find groupdelay at=1e8

* Curves for the plot
let loss = -s21db
wrdata channel_ac.txt loss nextdb fextdb
.endc
.end
