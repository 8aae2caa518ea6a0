* lifsynth vint rail flag
.subckt railflag vint en vint_rail vdd vss

* enable
xenbn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* threshold ladder
* Fifty units of 23.7 kohm (about 1 uA), so every tap is a fixed share of vdd.
* A pinned vint is flagged below 13 units (0.26 vdd) and above 37, and the
* unit next to each tap is the hysteresis (24 mV at 1.2 V). rhigh keeps the
* 1.2 Mohm to about 400 um of length.
xladsw ladtop en_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xlad4 ladtop hi_set vss rhigh w=0.5u l=104u
xlad3 hi_set hi_clear vss rhigh w=0.5u l=8u
xlad2 hi_clear lo_clear vss rhigh w=0.5u l=176u
xlad1 lo_clear lo_set vss rhigh w=0.5u l=8u
xlad0 lo_set vss vss rhigh w=0.5u l=104u

* bias, about 0.5 uA through one branch of both diodes
* Every tail and second-stage source is a 1:1 copy of this branch. Its current
* follows the diodes' threshold, which only moves the comparators' speed.
xbiasp pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u
xbiasr pbias rbot vss rhigh w=0.5u l=220u
xbiassw rbot en nbias vss sg13_lv_nmos w=1u l=0.13u
xbiasn nbias nbias vss vss sg13_lv_nmos w=1u l=4u
xpbiasoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnbiasoff nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* low comparator, PMOS pair for the 0.3 V input
* Each vint device is 0.5 um2, about 1.5 fF on vint with the pair off while
* vint sits mid-range, for a sigma Vt near 3 mV.
xlotail lotail pbias vdd vdd sg13_lv_pmos w=1u l=4u
xlovint lodiode vint lotail vdd sg13_lv_pmos w=1u l=0.5u
xloref lo_out lo_ref lotail vdd sg13_lv_pmos w=1u l=0.5u
xlold1 lodiode lodiode vss vss sg13_lv_nmos w=1u l=2u
xlold2 lo_out lodiode vss vss sg13_lv_nmos w=1u l=2u
xlooff lo_out en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* Second stage. Its NMOS is twice the load device and its source one tail,
* so at balance lo_out sits where the stage is at mid-swing and the first
* stage needs no gain to cover the inverter's threshold.
xlo2 lo_dec lo_out vss vss sg13_lv_nmos w=1u l=2u m=2
xlo2src lo_dec pbias vdd vdd sg13_lv_pmos w=1u l=4u
xlodecoff lo_dec en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* high comparator, NMOS pair for the vdd - 0.3 V input
xhitail hitail nbias vss vss sg13_lv_nmos w=1u l=4u
xhivint hidiode vint hitail vss sg13_lv_nmos w=1u l=0.5u
xhiref hi_out hi_ref hitail vss sg13_lv_nmos w=1u l=0.5u
xhild1 hidiode hidiode vdd vdd sg13_lv_pmos w=1u l=2u
xhild2 hi_out hidiode vdd vdd sg13_lv_pmos w=1u l=2u
xhioff hi_out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* second stage, as in the low comparator
xhi2 hi_dec hi_out vdd vdd sg13_lv_pmos w=1u l=2u m=2
xhi2sink hi_dec nbias vss vss sg13_lv_nmos w=1u l=4u
xhidecoff hi_dec en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* decisions
* lo_dec rises and hi_dec falls as vint passes its tap. The first inverters
* are long so that their crowbar current stays small while the slow
* comparator output crosses them.
xlo1n lo_b lo_dec vss vss sg13_lv_nmos w=0.5u l=1u
xlo1p lo_b lo_dec vdd vdd sg13_lv_pmos w=1u l=1u
xlo2n lo lo_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlo2p lo lo_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xhi1n hi hi_dec vss vss sg13_lv_nmos w=0.5u l=1u
xhi1p hi hi_dec vdd vdd sg13_lv_pmos w=1u l=1u
xhi2n hi_b hi vss vss sg13_lv_nmos w=0.5u l=0.13u
xhi2p hi_b hi vdd vdd sg13_lv_pmos w=1u l=0.13u

* hysteresis, each reference moved inward by one unit while its flag is set
xlosetsw lo_set lo_b lo_ref vss sg13_lv_nmos w=0.5u l=0.13u
xloclrsw lo_clear lo lo_ref vss sg13_lv_nmos w=0.5u l=0.13u
xhisetsw hi_set hi hi_ref vdd sg13_lv_pmos w=1u l=0.13u
xhiclrsw hi_clear hi_b hi_ref vdd sg13_lv_pmos w=1u l=0.13u

* output, (lo or hi) and en
xnor1na any_b lo vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor1nb any_b hi vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor1pa nor1m lo vdd vdd sg13_lv_pmos w=2u l=0.13u
xnor1pb any_b hi nor1m vdd sg13_lv_pmos w=2u l=0.13u
xnor2na vint_rail any_b vss vss sg13_lv_nmos w=1u l=0.13u
xnor2nb vint_rail en_b vss vss sg13_lv_nmos w=1u l=0.13u
xnor2pa nor2m any_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xnor2pb vint_rail en_b nor2m vdd sg13_lv_pmos w=4u l=0.13u
.ends
