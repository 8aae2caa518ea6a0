* lifsynth LO buffer
.subckt lobuf inp inn en ibias lo_p lo_n vdd vss

* enable
xenbn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* tail mirror, 50 uA in and 500 uA out
xbias ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u
xbiasoff ibias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xtail tail ibias vss vss sg13_lv_nmos w=4u l=0.5u m=10

* input coupling
* The tank common mode is near vdd/2, which would leave the tail in triode at
* 1.14 V, so the pair is AC-coupled and biased at about 3/4 of vdd.
xgbtop gbias gbhead vss rppd w=1u l=38.7u
xgbbot gbias vss vss rppd w=1u l=116.5u
xgbhead gbhead en_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xincp inp gip cap_cmim w=10u l=10u
xincn inn gin cap_cmim w=10u l=10u
xinrp gip gbias vss rppd w=0.5u l=39u
xinrn gin gbias vss rppd w=0.5u l=39u

* CML isolation stage
xinp cmln gip tail vss sg13_lv_nmos w=16u l=0.13u ng=4
xinn cmlp gin tail vss sg13_lv_nmos w=16u l=0.13u ng=4
xloadp cmlp vdd vss rppd w=2u l=7.5u
xloadn cmln vdd vss rppd w=2u l=7.5u

* coupling into self-biased inverters
xcoupp cmlp gp cap_cmim w=12u l=12u
xcoupn cmln gn cap_cmim w=12u l=12u
xfbp ap gp vss rppd w=0.5u l=39u
xfbn an gn vss rppd w=0.5u l=39u

* CML-to-CMOS inverters
* The footer opens with en low, so the inverters biased at their trip
* point stop drawing current.
xsbnp ap gp footer vss sg13_lv_nmos w=3u l=0.13u
xsbpp ap gp vdd vdd sg13_lv_pmos w=6u l=0.13u
xsbnn an gn footer vss sg13_lv_nmos w=3u l=0.13u
xsbpn an gn vdd vdd sg13_lv_pmos w=6u l=0.13u
xfooter footer en vss vss sg13_lv_nmos w=16u l=0.13u ng=2

* second inverters
xi2np bp ap vss vss sg13_lv_nmos w=4u l=0.13u
xi2pp bp ap vdd vdd sg13_lv_pmos w=8u l=0.13u
xi2nn bn an vss vss sg13_lv_nmos w=4u l=0.13u
xi2pn bn an vdd vdd sg13_lv_pmos w=8u l=0.13u

* predrivers
xi3np cp3 bp vss vss sg13_lv_nmos w=6u l=0.13u
xi3pp cp3 bp vdd vdd sg13_lv_pmos w=12u l=0.13u
xi3nn cn3 bn vss vss sg13_lv_nmos w=6u l=0.13u
xi3pn cn3 bn vdd vdd sg13_lv_pmos w=12u l=0.13u

* drivers
xi4np lo_p cp3 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xi4pp lo_p cp3 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10
xi4nn lo_n cn3 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xi4pn lo_n cn3 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10
.ends
