# Charge pump layout

The chargepump cell holds both pumps, each with its fixed sizes (DR-22), and is drawn by layout/chargepump.py from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rhigh, cmim, ptap1, ntap1). The script is one block's floorplan: a table of device sizes and a table of rows for each subcircuit, and a fixed wiring scheme. `make gds` writes build/gds/chargepump.gds in about 2 s. It is drawn to the frozen pump (hand-off of 2e96839): full-size replicas, 2 µm sinks, the 192 µm up source and the integral pump's 8/1 µm followers.

![chargepump layout](chargepump_layout.png)

The picture is build/gds/chargepump.gds of commit f2cf668, drawn by layout/plot_layout.py (`make layout-png`) with cuts and implants hidden. Metal4 tracks are green, Metal3 drops red, capacitors hatched.

## Floorplan

From left to right the cell holds the proportional pump's trim cell, the proportional pump, the integral pump's trim cell and the integral pump, in 273 by 107 µm. chargepump_trim is drawn once and placed twice. In every block the NMOS rows stack downwards and the PMOS rows upwards from one horizontal line, and each row has its own substrate or well tie along its lower edge.

Every net has one horizontal Metal4 track, and the tracks of all four blocks lie at the same heights, so a net that two blocks share (vdd, vss, en and the four switch controls) runs straight across. The integral pump's up and dn (and their complements) take the other pump's tracks, because the integrator is wired inverted. Nets inside a block reuse the heights of nets inside the other blocks. The tracks lie over the rows, which use only Metal1 and Metal2, so they take no area of their own. Tracks of NMOS nets lie low, those of PMOS nets high and those of both in the middle, so that few drops cross each other, and ndn and nup have an empty track on either side.

The switch controls up, up_b, dn and dn_b swing rail to rail every reference cycle, and any charge they couple into the pump shows up as phase offset, so they get a bus of their own in the middle of the channel. Each control track has a vss shield track on either side with a free slot between (vss, free, dn, free, vss, free, dn_b and so on, five shields in all), and the shields are tied to the vss track by one Metal3 column at the bus's left end. All four tracks run exactly from the first switch drop to the last, so that they see the same length and the same neighbours. The switches and the integral pump's gate loads (xldn, xldnb, xlup, xlupb) do not share gate buses: every slice's gate strap drops on its own Metal3 column straight to its control track, and the drop router keeps the columns on either side of a control drop free of other signals where it can. The integral pump's switch row is the PMOS row next to the channel, which keeps those drops short.

Within a row every device is cut into slices (PCells of one or two fingers). A slice has a poly strap with a contact on each finger under a short Metal1 gate strap, and its source stripes run down to a short Metal1 source strap. Gates of one net (other than the switches' and their loads') are joined by a Metal2 bus above the row and sources by a Metal2 bus below it, one bus height for each net whose slices overlap another's. Drains are joined by 0.2 µm Metal2 lines across the actives, spread over the active's height, one line a net where they fit, and by short straps otherwise (the trim cell's 0.5 µm fingers). Sources on the rail and shorted dummies run straight down to the row's tie. Each bus, line or strap drops on Metal3 to its net's track, at a column chosen near the middle of that net's straps.

The capacitors lie over the rows and the trim cells, where Metal5 and TopMetal1 are free: the proportional pump's replica capacitor over its trim cell, its dummy and filter capacitors over its rows, and the integral pump's three over its trim cell and rows. Each reaches its net's track through Via4 and Via3 at its lower edge, and its top plate through a TopMetal1 tab and a Metal5 island. The kit allows at most 5625 µm² in one MIM (MIM.g), so the proportional pump's 100 by 100 µm replica capacitor is drawn as two 50 by 100 µm halves side by side; LVS adds their areas, and their perimeter is 600 µm against 400. The 184 µm rhigh filter resistors stand in series segments (8 and 16) beside the rows, and LVS merges them.

## Matching

| Devices | Arrangement |
|---|---|
| output sink xndn, its replica xnrep, the diode xnt and the other mirrors of nt (xfix, xptbl, xent, xbnt) | common centroid of two-finger slices over three rows (integral pump: two rows, its small mirrors in a row of their own), shorted dummies at both ends of each row |
| output source xpup, its replica xprep and the diode xapd | common centroid over two rows (integral pump: one): xpup and xapd interleaved in the middle of each row, xprep halved at both ends, dummies beyond |
| cascodes xndc, xnrepc, xfixc | the same, xnrepc halved at both ends |
| PMOS tail mirror xptb, xept, xbpt; correction mirror xpm, xpmo | common centroid; ABBA |
| steering switches xsdo, xsdd with the replica switch xsrn; xsuo, xsud with xsrp | one row each, the pair interleaved in the middle and the replica switch halved at both ends, all slices alike and in one orientation, dummies beyond |
| equalizer pairs xen1, xen2 and xep1, xep2 | ABBA of single fingers, dummies at both ends |
| dummy followers' input pairs xbn1, xbn2 and xbp1, xbp2 | ABBA, each device as two fingers of half width, dummies at both ends |
| follower loads xpa, xpao and xna, xnao | interleaved, dummies at both ends |
| trim mirrors (xn0 with xna0 to xna3, xn0c with xca0 to xca3, xpd0 with xpb0) | each device halved in every row, the halves placed mirror-wise about the row's middle |

Slices of one device always face the same way. Where a device drives nup or ndn, it stands in the middle of its row with its replica's halves at the ends rather than interleaved through the row, so that those drain lines span half the row; both centroids still coincide. Shorted dummies have gate, source and drain on the rail and are dropped by LVS. Where a schematic device has one finger, its slices split its width (xen1's 4 µm as two 2 µm fingers), which LVS merges.

## Figures

The figures come from commit f2cf668, checked with `signoff run -j 2 signoff/chargepump.toml --only drc,lvs,pex` after `make gds extract`. DRC is the kit's KLayout decks with the extra rules, LVS is Magic and netgen against ip/chargepump.spice, and the capacitance is Magic's extraction ("c").

| Figure | Value |
|---|---|
| DRC | no violation |
| LVS | match, 176 devices and 23 ports |
| chargepump.area_um2 | 29242 |
| chargepump.wiring_fF | 3332 |
| DRC run (wall) | 42 s |
| LVS run (wall), extraction | 14 s, 13 s |

The wiring capacitance of the switch controls, summed from build/extracted/chargepump.spice as layout/netcap.py sums them (every capacitor on the net, coupling ones in full), with the largest coupling of each to another control and to any net other than vss and vdd:

| Net | Total (fF) | Largest to a control (fF) | Largest to another net (fF) |
|---|---|---|---|
| up | 42.4 | 1.2 (up_b) | 1.1 (xprop_dummy) |
| up_b | 43.2 | 1.2 (up) | 1.3 (iprop) |
| dn | 45.9 | 0.9 (dn_b) | 1.7 (xint_rep) |
| dn_b | 44.5 | 0.9 (dn) | 1.6 (xint_nd1) |

About 31 to 34 fF of each is to vss: the shields, and the dummy capacitor's Metal5 plate, which lies over the bus for 63 µm. The remaining couplings of about 1 to 2 fF come from the drops, where a control drop crosses other tracks and drain lines or runs beside a drop it could not keep away from. When the four tracks still lay side by side next to en and nt, each carried 76 to 92 fF, with up to 40 fF between two controls and 30 fF from up_b into en, and the extracted pump lost its charge balance (15 fF of charge at aligned edges in the proportional pump).

The detector-and-pump bench on the extracted cell (`signoff sim benches/lifsynth_benches.toml pdgain --corner tt -j 1`, commit f2cf668, 8.5 CPU minutes) against the same bench on the schematic:

| Figure | Schematic | Extracted |
|---|---|---|
| cpp_gain_100ps_ua | 313.75 | 333.33 |
| cpi_gain_100ps_ua | -42.37 | -50.05 |
| cpp_zero_charge_ps | 0.99 | -16.49 |
| cpi_zero_charge_ps | 1.22 | 37.04 |
| cpp_charge_aligned_fc | -0.35 | 5.95 |
| cpi_charge_aligned_fc | 0.06 | 2.05 |

The remaining offset comes from the controls' load to ground, not from their coupling. In development runs of the same bench on copies of the merged netlist, removing only the couplings from the controls to other signals left cpi_zero_charge_ps at 29.2 ps, removing every capacitor on the four controls brought it to 1.6 ps (cpp 4.6 ps), and putting back an equal 12 fF or 44 fF from each control to vss gave 11.3 ps or 40.5 ps (cpp -2.5 ps or -15.2 ps). Equal loads do not cancel, because they slow the detector's edges and the PMOS and NMOS switches turn at different points of those edges. The integral pump moves by about 0.9 ps and the proportional pump by about 0.45 ps for each femtofarad on every control, so the figures come within a few picoseconds only with control wiring near the detector's 5 fF budget. In this floorplan the two pumps' switch rows lie 160 µm apart, and every control runs that far.

The wiring capacitance on the nets that set the pump's gain and balance, against the schematic's estimates:

| Net | Proportional pump (fF) | Integral pump (fF) | Estimate (fF) |
|---|---|---|---|
| pg | 142.8 | 57.3 | 10 |
| nup | 32.8 | 12.5 | 10 |
| ndn | 19.2 | 12.9 | 10 |
| rep | 90.1 | 56.9 | 5 |
| dummy | 87.6 | 57.8 | 10 |
| out (iprop, iint) | 60.4 | 35.2 | |

pg carries the gates of 408 µm of PMOS in the proportional pump and rep and dummy their picofarad capacitors, so their wiring is small beside their own load. nup and ndn are the ones that cost gain. Nearly a third of the proportional pump's nup is coupling to pg and as much to vdd, from its drain lines across the up source's gates and source stripes, and almost a third of iprop's is coupling to dummy, which follows it.

## Building and checking

    make gds                                              # build/gds/chargepump.gds
    signoff run signoff/chargepump.toml --only drc,lvs    # the kit's DRC decks, Magic and netgen
    signoff extract signoff/chargepump.toml chargepump    # build/extracted/chargepump.spice
    python3 layout/netcap.py build/extracted/chargepump.spice xprop_nup xprop_ndn
    make layout-png                                       # doc/chargepump_layout.png

`layout/chargepump.py OUT.gds chargepump_trim` (or chargepump_prop, chargepump_int) writes one subcircuit alone with its ports labelled, for a check against the same schematic with a configuration whose cells list names that subcircuit. `make test` runs layout/netcap_test.py.
