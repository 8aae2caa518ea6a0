lifsynth mmd testbench
.include ip/mmd.spice
.include ip/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* 1.2 x 1880 MHz, 0.6 V differential peak to peak, the low end of the tank swing
.param fvco=2.256e9 amp=0.15 vcm=0.6

* supplies, one source a group so the mmd's own power can be read
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vss vss 0 0

* The divider starts in power-down and its enable rises through a kit buffer
* at 1 ns. The bias cell is on from the start.
ven enraw 0 pwl(0 0 1n 0 1.05n {vdd})
xren enraw enin vss rppd w=1u l=4u
xenbuf en enin vddr vss sg13g2_buf_1

* tank through about 200 ohm a side
vtp tankp 0 sin({vcm} {amp} {fvco} 0 0 0)
vtn tankn 0 sin({vcm} {amp} {fvco} 0 0 180)
xrtp tankp inp vss rppd w=1u l=0.77u
xrtn tankn inn vss rppd w=1u l=0.77u

xbias vddb vcm_b v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vddb vss bias

xdut inp inn p0 p1 p2 p3 p4 en idiv div vdd vss mmd

* The PFD's flip-flop clock pin is an estimated 5 fF, because a kit
* flip-flop there would add a fifth to the run time.
cpfd div vss 5f

* p register, clocked by div
xreg0 p0 div d0 vddr vddr vss sg13g2_dfrbpq_1
xreg1 p1 div d1 vddr vddr vss sg13g2_dfrbpq_1
xreg2 p2 div d2 vddr vddr vss sg13g2_dfrbpq_1
xreg3 p3 div d3 vddr vddr vss sg13g2_dfrbpq_1
xreg4 p4 div d4 vddr vddr vss sg13g2_dfrbpq_1

* register slaves at ratio 8, the sequence's first value
.ic v(xreg0.net5)=0 v(xreg1.net5)=0 v(xreg2.net5)=0 v(xreg3.net5)={vdd} v(xreg4.net5)=0

* sequencer, clocked by div, whose bridge drives D with an 80 ps edge
adiv [div] [div_digital] div_bridge
.model div_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)
aseq [div_digital] [s4 s3 s2 s1 s0] sequence
.model sequence d_cosim simulation="ivlng" sim_args=["mmd_sequence"] delay=100p
adac [s0 s1 s2 s3 s4] [d0 d1 d2 d3 d4] d_bridge
.model d_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

.option method=trap
.tran 10p 980n 0 20p

.control
set num_threads=1
shell iverilog -o mmd_sequence $ROOT/benches/mmd_sequence.v
* the bridges cut trtol to 1, which triples the time points
set xtrtol=15
run
set wr_singlescale
set wr_vecnames
wrdata mmd_record.txt v(inp) v(inn) v(div) v(p0) v(p1) v(p2) v(p3) v(p4)

* supply current in power-down, from the initial operating point
let mmd_off_ua = -1e6 * i(vdd)[0]
echo "mmd_off_ua = $&mmd_off_ua"

* power while dividing, once the bias has settled
let mmd_current = 1
meas tran mmd_current avg i(vdd) from=40n to=980n
if mmd_current >= 0
  echo "error: mmd supply current failed to measure"
  quit 1
end
let mmd_power = -1000 * mmd_current * v(vdd)[0]
echo "mmd_power_mw = $&mmd_power"

* div edges, 20 to 80 %, on the 100th rising and falling edge
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let div_rise = -1
let div_fall = -1
meas tran div_rise trig v(div) val=$&low rise=100 targ v(div) val=$&high rise=100
meas tran div_fall trig v(div) val=$&high fall=100 targ v(div) val=$&low fall=100
if div_rise <= 0 or div_fall <= 0
  echo "error: div edge times failed to measure"
  quit 1
end
let div_rise_ps = 1e12 * div_rise
let div_fall_ps = 1e12 * div_fall
echo "div_rise_ps = $&div_rise_ps"
echo "div_fall_ps = $&div_fall_ps"
.endc
.end
