* external coil
.subckt coil lp ln
* The kit has no inductor model, so the coil is an ideal L with its
* series loss and pad capacitance. Q 10 at 1.84 GHz for 2 nH gives 2.31 ohm.
l1 lp mid 2n
r1 mid ln 2.31
cpad_p lp 0 100f
cpad_n ln 0 100f
.ends coil
