* lifsynth charge pumps

* one pump
.subckt chargepump_half up up_b dn dn_b ibias trim0 trim1 trim2 trim3 trim4 trim5 en out vdd vss

* enable
xeninvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xeninvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* Trim, gain 2^((code-32)/32) approximated piecewise.
* Bits 5 and 4 multiply by (1 + trim5)(1 + 0.414 trim4) in the first mirror.
* The product term is one leg behind two switches in series, so no decoder is
* needed. Bit 3 removes 7 of the 44 units of the second mirror's diode, which
* raises its ratio by 44/37 = 2^(1/4). Bits 2 to 0 add 1, 2 and 4 units to the
* 44 output units of that mirror, a linear step of 2.3% between quarter-octave
* points. Every step is an increase, so the code is monotonic. The step from
* one MSB value to the next is about 2.6%. Code 32 gives unity, code 0 one half
* and code 63 a ratio of 1.96.

* input diode stack
* A diode-connected cascode sits on the input diode, and every leg has a
* cascode of the same density on the pin node. The legs then see the diode's
* own drain voltage at any input current, which plain 1 um mirrors did not
* (they gained 20 to 47% in weak inversion). The diode has 109 units against
* 106 in the legs to take out the 3% that the second mirror gains from its
* higher leg drain voltage. The pin sits near 0.5 V at 5 uA and 0.7 V at 40 uA.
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

* trimmed unit current, eight times in the output sources
xnt nt nt vss vss sg13_lv_nmos w=8u l=1u m=4
xntoff nt en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* output cascode bias
* A quarter unit flows through a copy of one nt diode finger and a cascode of
* the output density, so the output sources sit at the drain voltage of nt.
* Stacking the cascode on nt itself would lift the legs into nt until their
* NMOS switches pinch off.
xpbc ncb p1 vdd vdd sg13_lv_pmos w=1u l=1u m=11
xncc ncb ncb ncs vss sg13_lv_nmos w=8u l=0.26u m=1
xncs ncs ncs vss vss sg13_lv_nmos w=8u l=1u m=1

* output sources, long and wide for matching, cascoded
* Wide devices are split into fingers of 8 um or less, because the kit model
* loses current above about 10 um a finger.
xndn ndnb nt vss vss sg13_lv_nmos w=8u l=1u m=32
xndc ndn ncb ndnb vss sg13_lv_nmos w=8u l=0.26u m=32
xpup nup pg vdd vdd sg13_lv_pmos w=8u l=1u m=48

* steering switches
* The switches use the same finger width as their replicas; different finger
* widths alone gave 1.2% of up/dn mismatch.
xsdo ndn dn out vss sg13_lv_nmos w=2u l=0.13u m=8
xsdd ndn dn_b dummy vss sg13_lv_nmos w=2u l=0.13u m=8
xsuo nup up_b out vdd sg13_lv_pmos w=5u l=0.13u m=8
xsud nup up dummy vdd sg13_lv_pmos w=5u l=0.13u m=8

* replica at one eighth, switches always on
xprep prep pg vdd vdd sg13_lv_pmos w=8u l=1u m=6
xsrp prep en_b rep vdd sg13_lv_pmos w=5u l=0.13u
xsrn rep en nrep vss sg13_lv_nmos w=2u l=0.13u
xnrepc nrep ncb nrepb vss sg13_lv_nmos w=8u l=0.26u m=4
xnrep nrepb nt vss vss sg13_lv_nmos w=8u l=1u m=4
* The replica node has two current sources on it, so its capacitor sets the
* dominant pole of the equalizing loop.
xcrep rep vss cap_cmim w=73u l=73u

* equalizing amplifier, pg is a diode node so its pole stays high
xatail atail nt vss vss sg13_lv_nmos w=8u l=1u m=4
xaref pg out atail vss sg13_lv_nmos w=8u l=0.26u
xarep aload rep atail vss sg13_lv_nmos w=8u l=0.26u
* The pg diode is 15% narrower than half the replica source, which balances
* the pair with rep at out.
xapd pg pg vdd vdd sg13_lv_pmos w=6.8u l=1u m=3
xapl aload aload vdd vdd sg13_lv_pmos w=8u l=1u m=3
xpgoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u

* dummy buffer, follower on out
xbtail btail nt vss vss sg13_lv_nmos w=8u l=1u m=4
xbin bld out btail vss sg13_lv_nmos w=8u l=0.26u
xbfb dummy dummy btail vss sg13_lv_nmos w=8u l=0.26u
xbld bld bld vdd vdd sg13_lv_pmos w=4u l=0.5u
xbmir dummy bld vdd vdd sg13_lv_pmos w=4u l=0.5u
* The buffer cannot follow a single pulse, so the capacitor holds the dummy
* node while the sources are steered apart (320 uA for 2 ns moves it 0.16 V).
xcdum dummy vss cap_cmim w=52u l=52u
.ends

* proportional and integral pumps
.subckt chargepump up up_b dn dn_b ibias_p ibias_i trimp0 trimp1 trimp2 trimp3 trimp4 trimp5
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 en iprop iint vdd vss
xprop up up_b dn dn_b ibias_p trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 en iprop vdd vss chargepump_half
* The integrator inverts, so up and dn are swapped: a leading reference pulls
* charge out of iint, which raises vint.
xint dn dn_b up up_b ibias_i trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 en iint vdd vss chargepump_half
.ends
