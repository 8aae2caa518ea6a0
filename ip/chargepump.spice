* lifsynth charge pumps

* Trim mirrors of one pump, from ibias to the trimmed unit current into nt.
* The gain is 2^((code-32)/32) approximated piecewise.
* Bits 5 and 4 multiply by (1 + trim5)(1 + 0.414 trim4) in the first mirror.
* The product term is one leg behind two switches in series, so no decoder is
* needed. Bit 3 removes 7 of the 44 units of the second mirror's diode, which
* raises its ratio by 44/37 = 2^(1/4). Bits 2 to 0 add 1, 2 and 4 units to the
* 44 output units of that mirror, a linear step of 2.3% between quarter-octave
* points. Every step is an increase, so the code is monotonic.
.subckt chargepump_trim ibias trim0 trim1 trim2 trim3 trim4 trim5 en en_b nt p1 vdd vss
* input diode stack
* A diode-connected cascode sits on the input diode, and every leg has a
* cascode of the same density on the pin node, so the legs see the diode's own
* drain voltage at any input current. The diode has 109 units against 106 in
* the legs to take out the 3% that the second mirror gains from its higher leg
* drain voltage.
xn0c ibias ibias n0s vss sg13_lv_nmos w=0.5u l=0.26u m=109
xnin n0s en n0 vss sg13_lv_nmos w=4u l=0.13u
xn0 n0 n0 vss vss sg13_lv_nmos w=0.5u l=1u m=109
xn0off n0 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* first mirror legs into p1
xna0 da0 n0 vss vss sg13_lv_nmos w=0.5u l=1u m=53
xca0 ca0 ibias da0 vss sg13_lv_nmos w=0.5u l=0.26u m=53
xsa0 p1 en ca0 vss sg13_lv_nmos w=2u l=0.13u
xna1 da1 n0 vss vss sg13_lv_nmos w=0.5u l=1u m=53
xca1 ca1 ibias da1 vss sg13_lv_nmos w=0.5u l=0.26u m=53
xsa1 p1 trim5 ca1 vss sg13_lv_nmos w=2u l=0.13u
xna2 da2 n0 vss vss sg13_lv_nmos w=0.5u l=1u m=22
xca2 ca2 ibias da2 vss sg13_lv_nmos w=0.5u l=0.26u m=22
xsa2 p1 trim4 ca2 vss sg13_lv_nmos w=1u l=0.13u
xna3 da3 n0 vss vss sg13_lv_nmos w=0.5u l=1u m=22
xca3 ca3 ibias da3 vss sg13_lv_nmos w=0.5u l=0.26u m=22
xsa3a p1 trim5 sa3 vss sg13_lv_nmos w=2u l=0.13u
xsa3b sa3 trim4 ca3 vss sg13_lv_nmos w=2u l=0.13u

* second mirror diode, 37 units plus 7 removed by trim3
* The trim3 switch sits on the drain side. On the source side its few mV of
* drop would change the leg current by tens of percent in weak inversion.
xpd0 p1 p1 vdd vdd sg13_lv_pmos w=1u l=1u m=37
xpd1 dp1 p1 vdd vdd sg13_lv_pmos w=1u l=1u m=7
xspd1 dp1 trim3 p1 vdd sg13_lv_pmos w=1u l=0.13u
xp1off p1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* second mirror legs into nt
xpb0 db0 p1 vdd vdd sg13_lv_pmos w=1u l=1u m=44
xsb0 nt en db0 vss sg13_lv_nmos w=4u l=0.13u
xpb1 db1 p1 vdd vdd sg13_lv_pmos w=1u l=1u m=1
xsb1 nt trim0 db1 vss sg13_lv_nmos w=0.5u l=0.13u
xpb2 db2 p1 vdd vdd sg13_lv_pmos w=1u l=1u m=2
xsb2 nt trim1 db2 vss sg13_lv_nmos w=0.5u l=0.13u
xpb3 db3 p1 vdd vdd sg13_lv_pmos w=1u l=1u m=4
xsb3 nt trim2 db3 vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* proportional pump
.subckt chargepump_prop up up_b dn dn_b ibias trim0 trim1 trim2 trim3 trim4 trim5 en out vdd vss

* enable
xeninvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xeninvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

xtrim ibias trim0 trim1 trim2 trim3 trim4 trim5 en en_b nt p1 vdd vss chargepump_trim

* trimmed unit current Iu, 40 uA at code 32; eight units in the output sources
xnt nt nt vss vss sg13_lv_nmos w=32u l=2u ng=4
xntoff nt en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* NMOS cascode bias
* A quarter unit flows through a copy of one nt finger and a cascode of the
* output density, so every cascoded NMOS source sits at the drain voltage of nt.
xpbc ncb p1 vdd vdd sg13_lv_pmos w=1u l=1u m=11
xncc ncb ncb ncs vss sg13_lv_nmos w=1u l=0.13u
xncs ncs ncs vss vss sg13_lv_nmos w=8u l=2u

* PMOS tail bias, half a unit
xptbl ptb nt vss vss sg13_lv_nmos w=16u l=2u ng=2
xptb ptb ptb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xptboff ptb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output sources
* Every femtofarad on nup and ndn is charged with out during a pulse and then
* dumped into the dummy, which costs gain, so the down source hides behind a
* 32 um cascode. Both sources are long because the kit's length mismatch is
* 2 nm whatever the area, 0.4% of current at 0.5 um. The sink at 2 um also
* leaves weak inversion, where its Vt mismatch costs most. The up source is
* 192 um wide to stay out of triode at slow with out at vdd/2 + 0.25 V, where
* 128 um left the equalizer 27 mV off and 0.9% of mismatch. Fingers stay under
* 10 um, where the kit model holds its current.
xndn ndnb nt vss vss sg13_lv_nmos w=256u l=2u ng=32
xndc ndn ncb ndnb vss sg13_lv_nmos w=32u l=0.13u ng=8
xpup nup pg vdd vdd sg13_lv_pmos w=192u l=1u ng=24

* replica, a full copy of the output stage with its switches held on
* The equalizer makes the replica's up and down currents equal, so the output
* matches only as well as each source matches its replica copy. The copy costs
* the full pump current again.
xprep prep pg vdd vdd sg13_lv_pmos w=192u l=1u ng=24
xsrp prep en_b rep vdd sg13_lv_pmos w=20u l=0.13u ng=8
xsrn rep en nrep vss sg13_lv_nmos w=8u l=0.13u ng=8
xnrepc nrep ncb nrepb vss sg13_lv_nmos w=32u l=0.13u ng=8
xnrep nrepb nt vss vss sg13_lv_nmos w=256u l=2u ng=32
* The replica node has two current sources on it, so its capacitor sets the
* dominant pole of the equalizing loop. The full replica has eight times the
* old gain into rep, so the capacitor grew and the pairs' tails shrank.
xcrep rep vss cap_cmim w=100u l=100u

* equalizer input, slow average of out
* 0.6 Mohm and 0.5 pF, 0.3 us. Within a reference cycle the up current is then
* fixed, and out's pulses cannot drive the equalizing loop. rhigh keeps the
* branch's load on out fifty times below Rp's.
xrlp out outlp vss rhigh w=0.5u l=184u
xclp outlp vss cap_cmim w=18.3u l=18.3u

* up source gate: a fixed unit plus the equalizer's correction
* pg carries Iu + (in1 - in2) + (ip2 - ip1). At balance the pairs cancel, so a
* pair that leaves its common-mode range only loses gain and never moves the
* up current.
xapd pg pg vdd vdd sg13_lv_pmos w=24u l=1u ng=3
xfixc pg ncb fixb vss sg13_lv_nmos w=4u l=0.13u
xfix fixb nt vss vss sg13_lv_nmos w=32u l=2u ng=4
xpgoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u

* equalizer, NMOS pair for the upper part of out's range, a quarter unit
* Narrow and long for a higher Vgs, which keeps xen1's drain at pg out of
* triode with out near the top of its range.
xent ent nt vss vss sg13_lv_nmos w=8u l=2u
xen1 pg outlp ent vss sg13_lv_nmos w=4u l=1u
xen2 pm rep ent vss sg13_lv_nmos w=4u l=1u

* equalizer, PMOS pair for the lower part, an eighth of a unit
xept ept ptb vdd vdd sg13_lv_pmos w=4u l=1u
xep1 nd1 outlp ept vdd sg13_lv_pmos w=16u l=0.5u ng=2
xep2 nd2 rep ept vdd sg13_lv_pmos w=16u l=0.5u ng=2

* correction mirrors: pm pushes into pg, nd2 pulls from pg, nd1 pulls from pm
xpm pm pm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xpmo pg pm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xpmoff pm en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnd1 nd1 nd1 vss vss sg13_lv_nmos w=8u l=1u
xnd1o pm nd1 vss vss sg13_lv_nmos w=8u l=1u
xnd1off nd1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnd2 nd2 nd2 vss vss sg13_lv_nmos w=8u l=1u
xnd2o pg nd2 vss vss sg13_lv_nmos w=8u l=1u
xnd2off nd2 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* dummy buffer, unity-gain follower of out with complementary input pairs
* It settles within a reference cycle, because every mV between dummy and out
* moves charge of nup and ndn into out at each switch-on. The input devices
* are small, since their gates load out as well; twice the width cost 1% of
* gain.
xbnt bnt nt vss vss sg13_lv_nmos w=48u l=2u ng=6
xbn1 pa out bnt vss sg13_lv_nmos w=4u l=0.26u
xbn2 dummy dummy bnt vss sg13_lv_nmos w=4u l=0.26u
xpa pa pa vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xpao dummy pa vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xpaoff pa en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbpt bpt ptb vdd vdd sg13_lv_pmos w=48u l=1u ng=6
xbp1 na out bpt vdd sg13_lv_pmos w=4u l=0.26u
xbp2 dummy dummy bpt vdd sg13_lv_pmos w=4u l=0.26u
xna na na vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xnao dummy na vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xnaoff na en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* 5.8 pF takes the idle source's current while the other source is on out.
* Its dip reaches out through nup or ndn at the reset overlap, and doubling
* it from 2.9 pF gained 1% at the fast corner.
xcdum dummy vss cap_cmim w=62u l=62u

* steering switches, the same finger width as their replicas
* Different finger widths alone gave 1.2% of up/dn mismatch. Half the earlier
* width, for less capacitance on nup and ndn.
xsdo ndn dn out vss sg13_lv_nmos w=8u l=0.13u ng=8
xsdd ndn dn_b dummy vss sg13_lv_nmos w=8u l=0.13u ng=8
xsuo nup up_b out vdd sg13_lv_pmos w=20u l=0.13u ng=8
xsud nup up dummy vdd sg13_lv_pmos w=20u l=0.13u ng=8

* estimated wire loads
cw_pg pg vss 10f
cw_nup nup vss 10f
cw_ndn ndn vss 10f
cw_dummy dummy vss 10f
cw_rep rep vss 5f
.ends

* integral pump, the same circuit at one eighth of the current
* Every device that the unit current scales is one eighth as wide, except the
* sinks, and the switches are one eighth of the proportional pump's. At full
* width the switch charge set the zero net charge near +90 ps, and full-width sources behind small switches made the
* small-signal charge about 20% high.
.subckt chargepump_int up up_b dn dn_b ibias trim0 trim1 trim2 trim3 trim4 trim5 en out vdd vss
* enable
xeninvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xeninvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

xtrim ibias trim0 trim1 trim2 trim3 trim4 trim5 en en_b nt p1 vdd vss chargepump_trim

* trimmed unit current Iu, 5 uA at code 32; eight units in the output sources
xnt nt nt vss vss sg13_lv_nmos w=8u l=2u
xntoff nt en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* NMOS cascode bias
* A quarter unit flows through a quarter copy of nt and a cascode of the
* output density, so every cascoded NMOS source sits at the drain voltage of nt.
xpbc ncb p1 vdd vdd sg13_lv_pmos w=1u l=1u m=11
xncc ncb ncb ncs vss sg13_lv_nmos w=1u l=0.26u
xncs ncs ncs vss vss sg13_lv_nmos w=2u l=2u

* PMOS tail bias, half a unit
xptbl ptb nt vss vss sg13_lv_nmos w=4u l=2u
xptb ptb ptb vdd vdd sg13_lv_pmos w=2u l=1u
xptboff ptb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output sources, long for matching, down source cascoded
* The sinks are 2 um long and twice as wide as one eighth, to leave weak
* inversion and halve their Vt mismatch.
xndn ndnb nt vss vss sg13_lv_nmos w=64u l=2u ng=8
xndc ndn ncb ndnb vss sg13_lv_nmos w=32u l=0.26u ng=8
xpup nup pg vdd vdd sg13_lv_pmos w=48u l=1u ng=8

* replica, a full copy of the output stage with its switches held on
xprep prep pg vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xsrp prep en_b rep vdd sg13_lv_pmos w=2.5u l=0.13u
xsrn rep en nrep vss sg13_lv_nmos w=1u l=0.13u
xnrepc nrep ncb nrepb vss sg13_lv_nmos w=32u l=0.26u ng=8
xnrep nrepb nt vss vss sg13_lv_nmos w=64u l=2u ng=8
* The replica node has two current sources on it, so its capacitor sets the
* dominant pole of the equalizing loop, four times the old area for the full
* replica.
xcrep rep vss cap_cmim w=52u l=52u

* equalizer input, slow average of out
* 0.6 Mohm and 0.5 pF, 0.3 us. Within a reference cycle the up current is then
* fixed, and out's pulses cannot drive the equalizing loop. rhigh keeps the
* branch's load on out fifty times below Rp's.
xrlp out outlp vss rhigh w=0.5u l=184u
xclp outlp vss cap_cmim w=18.3u l=18.3u

* up source gate: a fixed unit plus the equalizer's correction
* pg carries Iu + (in1 - in2) + (ip2 - ip1). At balance the pairs cancel, so a
* pair that leaves its common-mode range only loses gain and never moves the
* up current.
xapd pg pg vdd vdd sg13_lv_pmos w=6u l=1u
xfixc pg ncb fixb vss sg13_lv_nmos w=4u l=0.26u
xfix fixb nt vss vss sg13_lv_nmos w=8u l=2u
xpgoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u

* equalizer, NMOS pair for the upper part of out's range, a quarter unit
xent ent nt vss vss sg13_lv_nmos w=2u l=2u
xen1 pg outlp ent vss sg13_lv_nmos w=2u l=0.5u
xen2 pm rep ent vss sg13_lv_nmos w=2u l=0.5u

* equalizer, PMOS pair for the lower part, a quarter unit
xept ept ptb vdd vdd sg13_lv_pmos w=1u l=1u
xep1 nd1 outlp ept vdd sg13_lv_pmos w=2u l=0.5u
xep2 nd2 rep ept vdd sg13_lv_pmos w=2u l=0.5u

* correction mirrors: pm pushes into pg, nd2 pulls from pg, nd1 pulls from pm
xpm pm pm vdd vdd sg13_lv_pmos w=2u l=1u
xpmo pg pm vdd vdd sg13_lv_pmos w=2u l=1u
xpmoff pm en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnd1 nd1 nd1 vss vss sg13_lv_nmos w=1u l=1u
xnd1o pm nd1 vss vss sg13_lv_nmos w=1u l=1u
xnd1off nd1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnd2 nd2 nd2 vss vss sg13_lv_nmos w=1u l=1u
xnd2o pg nd2 vss vss sg13_lv_nmos w=1u l=1u
xnd2off nd2 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* dummy buffer, unity-gain follower of out with complementary input pairs
* 8/1 um inputs and 1 um loads for a few mV of offset. iint sits on the
* op-amp's virtual ground, so their gate load costs nothing here.
xbnt bnt nt vss vss sg13_lv_nmos w=12u l=2u ng=2
xbn1 pa out bnt vss sg13_lv_nmos w=8u l=1u
xbn2 dummy dummy bnt vss sg13_lv_nmos w=8u l=1u
xpa pa pa vdd vdd sg13_lv_pmos w=6u l=1u
xpao dummy pa vdd vdd sg13_lv_pmos w=6u l=1u
xpaoff pa en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbpt bpt ptb vdd vdd sg13_lv_pmos w=6u l=1u
xbp1 na out bpt vdd sg13_lv_pmos w=8u l=1u
xbp2 dummy dummy bpt vdd sg13_lv_pmos w=8u l=1u
xna na na vss vss sg13_lv_nmos w=3u l=1u
xnao dummy na vss vss sg13_lv_nmos w=3u l=1u
xnaoff na en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xcdum dummy vss cap_cmim w=22u l=22u

* steering switches, one eighth of the proportional pump's
xsdo ndn dn out vss sg13_lv_nmos w=1u l=0.13u
xsdd ndn dn_b dummy vss sg13_lv_nmos w=1u l=0.13u
xsuo nup up_b out vdd sg13_lv_pmos w=2.5u l=0.13u
xsud nup up dummy vdd sg13_lv_pmos w=2.5u l=0.13u

* Gate loads for the other seven eighths, so that the PFD's four outputs switch
* together. Their channels sit at a rail, where a gate draws more charge than a
* switch's gate does with its channel near out, so they were sized on the pfd
* bench for equal edges (skews within 2 ps at tt and slow) rather than equal width.
xldn vss dn vss vss sg13_lv_nmos w=4.2u l=0.13u ng=7
xldnb vss dn_b vss vss sg13_lv_nmos w=4.2u l=0.13u ng=7
xlup vdd up vdd vdd sg13_lv_pmos w=9.1u l=0.13u ng=7
xlupb vdd up_b vdd vdd sg13_lv_pmos w=17.5u l=0.13u ng=7

* estimated wire loads
cw_pg pg vss 10f
cw_nup nup vss 10f
cw_ndn ndn vss 10f
cw_dummy dummy vss 10f
cw_rep rep vss 5f
.ends

* proportional and integral pumps
.subckt chargepump up up_b dn dn_b ibias_p ibias_i trimp0 trimp1 trimp2 trimp3 trimp4 trimp5
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 en iprop iint vdd vss
xprop up up_b dn dn_b ibias_p trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 en iprop vdd vss chargepump_prop
* The integrator inverts, so up and dn are swapped: a leading reference pulls
* charge out of iint, which raises vint.
xint dn dn_b up up_b ibias_i trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 en iint vdd vss chargepump_int
.ends
