* first 2/3 cell, CML
.subckt div23_cml inp inn p modin en ibias fo modout vdd vss

* q_next = not (q or (modout and p)), modout_next = q and modin
* Each register is a master open while inp is low and a slave open while inp
* is high. The gate inputs sit beside the data pair and are compared with
* vref, half a swing below vdd, because 1.14 V leaves no room for a second
* level above the clock pair.

* enable
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff ibias enb vss vss sg13_lv_nmos w=1u l=0.13u

* clock coupling
* The tank sits at 0.6 V, where a tail source under the clock pair would have
* under 0.15 V. The clock is therefore coupled in through MIM capacitors and
* the clock devices themselves are the tails, biased from the ibias diode.
xcap ckp inp cap_cmim w=10u l=10u
xcan ckn inn cap_cmim w=10u l=10u
xrbp ckp ibias vss rppd w=0.5u l=40u
xrbn ckn ibias vss rppd w=0.5u l=40u

* bias diode, 2.2 um against 4 um for a clock device (90 uA each at rest)
xdiode ibias ibias vss vss sg13_lv_nmos w=2.2u l=0.13u
xtref vref ibias vss vss sg13_lv_nmos w=4u l=0.13u
xtcv tcv ibias vss vss sg13_lv_nmos w=5.4u l=0.13u

* 180 uA into 2.6 kOhm gives a 0.47 V swing, and vref takes half of it
xrref vdd vref vss rppd w=0.5u l=5u
xcref vref vss cap_cmim w=7u l=7u

* p edge filter
* A fast p edge kicks the q master through the switch's gate and can cost a
* toggle. p is read only seven input cycles after the cycle boundary, so
* about 150 ps of RC here costs no margin.
xrpf p pslow vss rppd w=0.5u l=60u

* q master, transparent while inp is low
xq1ck sq1 ckn vss vss sg13_lv_nmos w=4u l=0.13u
xq1hk hq1 ckp vss vss sg13_lv_nmos w=4u l=0.13u
xq1a qm qs sq1 vss sg13_lv_nmos w=2u l=0.13u
xq1b qm modout swp vss sg13_lv_nmos w=2u l=0.13u
xq1p swp pslow sq1 vss sg13_lv_nmos w=3u l=0.13u
xq1r qmb vref sq1 vss sg13_lv_nmos w=2u l=0.13u
xq1x qm qmb hq1 vss sg13_lv_nmos w=2u l=0.13u
xq1y qmb qm hq1 vss sg13_lv_nmos w=2u l=0.13u
xrq1a vdd qm vss rppd w=0.5u l=5u
xrq1b vdd qmb vss rppd w=0.5u l=5u

* q slave, transparent while inp is high
xq2ck sq2 ckp vss vss sg13_lv_nmos w=4u l=0.13u
xq2hk hq2 ckn vss vss sg13_lv_nmos w=4u l=0.13u
xq2a qsb qm sq2 vss sg13_lv_nmos w=2u l=0.13u
xq2b qs qmb sq2 vss sg13_lv_nmos w=2u l=0.13u
xq2x qs qsb hq2 vss sg13_lv_nmos w=2u l=0.13u
xq2y qsb qs hq2 vss sg13_lv_nmos w=2u l=0.13u
xrq2a vdd qs vss rppd w=0.5u l=5u
xrq2b vdd qsb vss rppd w=0.5u l=5u

* m master
* modin is a CMOS level, so it switches the q branch in series.
xm1ck sm1 ckn vss vss sg13_lv_nmos w=4u l=0.13u
xm1hk hm1 ckp vss vss sg13_lv_nmos w=4u l=0.13u
xm1a mmb qs swm vss sg13_lv_nmos w=2u l=0.13u
xm1s swm modin sm1 vss sg13_lv_nmos w=3u l=0.13u
xm1r mm vref sm1 vss sg13_lv_nmos w=2u l=0.13u
xm1x mm mmb hm1 vss sg13_lv_nmos w=2u l=0.13u
xm1y mmb mm hm1 vss sg13_lv_nmos w=2u l=0.13u
xrm1a vdd mm vss rppd w=0.5u l=5u
xrm1b vdd mmb vss rppd w=0.5u l=5u

* m slave
* modout stays at CML level, because nothing in the chain reads it here.
xm2ck sm2 ckp vss vss sg13_lv_nmos w=4u l=0.13u
xm2hk hm2 ckn vss vss sg13_lv_nmos w=4u l=0.13u
xm2a msb mm sm2 vss sg13_lv_nmos w=2u l=0.13u
xm2b modout mmb sm2 vss sg13_lv_nmos w=2u l=0.13u
xm2x modout msb hm2 vss sg13_lv_nmos w=2u l=0.13u
xm2y msb modout hm2 vss sg13_lv_nmos w=2u l=0.13u
xrm2a vdd modout vss rppd w=0.5u l=5u
xrm2b vdd msb vss rppd w=0.5u l=5u

* CML to CMOS
* Both branch currents are mirrored onto one node, so it swings rail to rail
* where a plain mirror load would stop near 0.7 V.
xcva cva qs tcv vss sg13_lv_nmos w=2u l=0.13u
xcvb cvb qsb tcv vss sg13_lv_nmos w=2u l=0.13u
xcpa cva cva vdd vdd sg13_lv_pmos w=2u l=0.13u
xcpb cvb cvb vdd vdd sg13_lv_pmos w=2u l=0.13u
xcpo cvo cva vdd vdd sg13_lv_pmos w=2u l=0.13u
xcpc cvc cvb vdd vdd sg13_lv_pmos w=2u l=0.13u
xcnc cvc cvc vss vss sg13_lv_nmos w=1u l=0.13u
xcno cvo cvc vss vss sg13_lv_nmos w=1u l=0.13u
xcvoff cvo enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* fo rises when q falls and clocks the next cell and the output retimer
xfop fo cvo vdd vdd sg13_lv_pmos w=2u l=0.13u
xfon fo cvo vss vss sg13_lv_nmos w=1u l=0.13u
.ends
