* LC VCO
.subckt vco vint vprop band0 band1 band2 band3 en ibias outp outn lp ln vdd vss

* enable
xinv_en_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv_en_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail mirror, 50 uA in, 3.3 mA out
* Low current density keeps the tail in saturation at about 0.2 V drain. The
* 1 um length holds the mirror ratio at slow, where the tail drain sits near
* 0.2 V and the diode near 0.4 V (0.5 um lost 7% of the swing there).
xdiode ibias ibias vss vss sg13_lv_nmos w=16u l=1u
xoff ibias en_b vss vss sg13_lv_nmos w=1u l=0.13u
xtail tail tg vss vss sg13_lv_nmos w=16u l=1u m=66

* tail gate filter, 0.5 Mohm and 100 pF (3.2 kHz)
* The frequency falls by about 0.7 MHz per mV on the tail gate, and the bias
* cell's current noise at 1 MHz put the phase noise near -100 dBc/Hz unfiltered,
* so the pole leaves it near -150 dBc/Hz. The tail's gate leakage leaves the gate
* 0.15 to 0.5 mV below the diode, a static offset that the loop takes out. With
* 1 Mohm that offset was 1 mV at fast, and the tail current sat 1.3% off its
* settled value 10 us after each enable, since the bypass holds the gate on the
* diode and the filter then closes the gap over 100 us.
xrf ibias tg vss rhigh w=0.5u l=184u
xcf tg vss cap_cmim w=258u l=258u
xtgoff tg en_b vss vss sg13_lv_nmos w=1u l=0.13u

* filter bypass for about 9 us after en rises
* The bias cell settles within about 3 us, and the tail gate must reach the
* diode's voltage before the bypass opens, since the filter closes a gap slowly.
xrd en ed vss rhigh w=0.5u l=368u
xcd ed vss cap_cmim w=81.6u l=81.6u
* Minimum size empties the timer within about 0.1 us of en falling, so every
* enable gets the whole bypass. Through the 1 Mohm alone a power-down shorter
* than about 8 us left the next enable without one.
xedoff ed en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnp1 nx en_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp2 fast ed nx vdd sg13_lv_pmos w=1u l=0.13u
xnn1 fast en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnn2 fast ed vss vss sg13_lv_nmos w=0.5u l=0.13u
xbyp ibias fast tg vss sg13_lv_nmos w=4u l=0.13u

* tail node capacitor, shunts the tail's own noise near f0 and 2 f0 (it was a
* third of the white phase noise)
xctail tail vss cap_cmim w=81.6u l=81.6u

* cross-coupled pairs, twice minimum length for flicker noise
* The widths are set by headroom. Narrower pairs starve the tail at 1.2 V.
xn_p outp outn tail vss sg13_lv_nmos w=128u l=0.26u ng=32
xn_n outn outp tail vss sg13_lv_nmos w=128u l=0.26u ng=32
xp_p outp outn vdd vdd sg13_lv_pmos w=320u l=0.26u ng=80
xp_n outn outp vdd vdd sg13_lv_pmos w=320u l=0.26u ng=80

* tank nodes to coil pins, estimated route resistance
rwire_p outp lp 0.3
rwire_n outn ln 0.3

* estimated wire load of each tank node, plain C
cwire_p outp vss 20f
cwire_n outn vss 20f

* fixed tank capacitance, sets the centre of the band table
* It carries the 10.6 fF that the smaller Kp varactor gave up, so the bands stay put.
xcfix outp outn cap_cmim w=37.65u l=37.65u

* gate bias ladder, 120 kohm, taps at 1/2 and 3/4 of vdd
* The ladder opens at the bottom with en low and its taps rise to vdd.
xl0 lad0 en vss vss sg13_lv_nmos w=1u l=0.13u
xl1 lad0 tap50 vss rppd w=0.5u l=115u
xl2 tap50 tap75 vss rppd w=0.5u l=58u
xl3 tap75 vdd vss rppd w=0.5u l=58u

* tap decoupling, 20 pF each
* The caps filter the ladder's noise, which both gates of a section share.
xct50 tap50 vss cap_cmim w=115.5u l=115.5u
xct75 tap75 vss cap_cmim w=115.5u l=115.5u

* Ki varactor
* Two equal sections with gates biased at vdd/2 and vdd put their C-V steps
* near the two ends of the vint range. Each step is about 0.5 V wide under the
* tank swing, so the sum has a shallow dip at v_mid. Sections between them
* raised the middle slope and widened the local Ki spread.
xki1 outp outn gp1 gn1 vint tap50 vss vsection wvar=80u wcap=33u
* The upper section's gates carry the largest frequency sensitivity, so their
* bias resistors are halved for noise.
xki2 outp outn gp2 gn2 vint vdd vss vsection wvar=80u wcap=33u lbias=9.6u

* Kp varactor, steepest near vprop = vdd/2, with 5 kohm gate resistors as above
* Sized for the loop's Kp of 30 MHz/V at 1842 MHz. Under the tank's swing its
* differential capacitance falls 127 fF/V at vprop = vdd/2 (62.6 fF at 44 um read 38 MHz/V).
xkp1 outp outn gp5 gn5 vprop tap75 vss vsection wvar=36u wcap=22.2u lbias=9.6u

* band bank
xb0 outp outn band0 vdd vss bankbit weight=1
xb1 outp outn band1 vdd vss bankbit weight=2
xb2 outp outn band2 vdd vss bankbit weight=4
xb3 outp outn band3 vdd vss bankbit weight=8
.ends vco

.subckt vsection outp outn gp gn ctl bias vss wvar=80u wcap=33u
+ lbias=19u
* The coupling capacitor is about three times the varactor's inversion
* capacitance, so the gate can sit on its own bias and most of the varactor's
* range still reaches the tank.
xcp outp gp cap_cmim w=wcap l=wcap
xcn outn gn cap_cmim w=wcap l=wcap
xvp ctl gp ctl vss sg13_lv_nmos w=wvar l=0.5u ng='wvar/2u' rfmode=1
xvn ctl gn ctl vss sg13_lv_nmos w=wvar l=0.5u ng='wvar/2u' rfmode=1
* 10 kohm by default, far above the gate node's reactance, so little tank loss.
* Their noise moves the gates, which is most of the FM noise at 1 MHz.
xrp gp bias vss rppd w=0.5u l=lbias
xrn gn bias vss rppd w=0.5u l=lbias
.ends vsection

* Bit high removes the capacitor, so a higher band code is a higher frequency.
.subckt bankbit outp outn bit vdd vss weight=1
xinv_p on bit vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv_n on bit vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp outp sp cap_cmim w='8u*sqrt(weight)' l='8u*sqrt(weight)'
xcn outn sn cap_cmim w='8u*sqrt(weight)' l='8u*sqrt(weight)'
* Switch width scales with the capacitor, so every branch has the same Q.
* At slow the on-resistance costs the low bands swing, and half this width lost 4%.
xsw sp on sn vss sg13_lv_nmos w='9.6u*weight' l=0.13u ng='2*weight'
* The plates are pulled to the bit itself, to 0 V when the switch is on and to
* vdd when it is off, so the off switch and its junctions stay reverse biased.
xrp sp bit vss rppd w=0.5u l=76u
xrn sn bit vss rppd w=0.5u l=76u
.ends bankbit
