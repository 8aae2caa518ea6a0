* behavioural dual-path loop filter, loop bring-up only
.subckt loopfilter iint iprop vcm vpre hold en ibias vint vprop vdd vss
rbias ibias vss 1k
* integrator, opamp out follows vpre while hold is high
bop opout vss v = (v(hold) > 0.6) ? v(vpre) : max(0.05, min(1.15, v(vcm) + 1e4*(v(vcm)-v(iint))))
ci iint opout 29p
sclamp iint vcm hold vss holdsw
.model holdsw sw vt=0.6 vh=0.01 ron=10 roff=1e12
r4i opout vint 15k
c4i vint vss 2.2p
* proportional path
rp iprop vcm 12k
cp iprop vcm 2p
r4p iprop vprop 40k
c4p vprop vss 0.3p
sprop iprop vcm hold vss holdsw
.ends
