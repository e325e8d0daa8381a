* PRBS7 word source
.subckt prbs_words clk rstb train d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* Step x^7 + x^6 + 1 eight times, d0 earliest
xn0 n0 w2 w1 vdd vss sg13g2_xnor2_1
xn1 n1 w3 w2 vdd vss sg13g2_xnor2_1
xn2 n2 w4 w3 vdd vss sg13g2_xnor2_1
xn3 n3 w5 w4 vdd vss sg13g2_xnor2_1
xn4 n4 w6 w5 vdd vss sg13g2_xnor2_1
xn5 n5 w7 w6 vdd vss sg13g2_xnor2_1
xn6 n6 n0 w7 vdd vss sg13g2_xnor2_1
xn7 n7 n1 n0 vdd vss sg13g2_xnor2_1

* Hold the word
* The XNOR form of the recurrence runs from the all-zero state, so the flops' reset starts it.
xw0 w0 clk n0 rstb vdd vss sg13g2_dfrbpq_1
xw1 w1 clk n1 rstb vdd vss sg13g2_dfrbpq_1
xw2 w2 clk n2 rstb vdd vss sg13g2_dfrbpq_1
xw3 w3 clk n3 rstb vdd vss sg13g2_dfrbpq_1
xw4 w4 clk n4 rstb vdd vss sg13g2_dfrbpq_1
xw5 w5 clk n5 rstb vdd vss sg13g2_dfrbpq_1
xw6 w6 clk n6 rstb vdd vss sg13g2_dfrbpq_1
xw7 w7 clk n7 rstb vdd vss sg13g2_dfrbpq_1

* Force 1010 while training
xtrainb trainb train vdd vss sg13g2_inv_1
xo0 d0 w0 train vdd vss sg13g2_or2_1
xa1 d1 w1 trainb vdd vss sg13g2_and2_1
xo2 d2 w2 train vdd vss sg13g2_or2_1
xa3 d3 w3 trainb vdd vss sg13g2_and2_1
xo4 d4 w4 train vdd vss sg13g2_or2_1
xa5 d5 w5 trainb vdd vss sg13g2_and2_1
xo6 d6 w6 train vdd vss sg13g2_or2_1
xa7 d7 w7 trainb vdd vss sg13g2_and2_1

.ends prbs_words
