* behavioural VCO, loop bring-up only (phase model, tuning fitted by hand)
.subckt vco vint vprop band0 band1 band2 band3 en ibias outp outn lp ln vdd vss
.param fnom=1842e6 f0=1842e6 ki=65e6 kp=30e6 cvar_i=0.8p cvar_p=0.4p
rbias ibias vss 1k
cvi vint vss {cvar_i}
cvp vprop vss {cvar_p}
* phase offset against fnom, in cycles, kept small so the integrator stays
* accurate; it starts at the first time point so the operating point sees 0
bdphi vss dphi i = (time > 0) * 1e-12*({f0} - {fnom} + {ki}*(v(vint)-0.6) + {kp}*(v(vprop)-0.6))
cdphi dphi vss 1p
rdphi dphi vss 1g
bp outp vss v = 0.6 + 0.4*sin(2*pi*({fnom}*time + v(dphi)))
bn outn vss v = 0.6 - 0.4*sin(2*pi*({fnom}*time + v(dphi)))
rlp outp lp 1
rln outn ln 1
.ends
