# Design notes

Each entry is a failure met while building the core, with its cause and the fix. Figures are from schematic runs at tt unless a corner is named. The first sections cover the first cut; the revision of the loop follows them.

## Whole core

| failure | cause | fix |
|---|---|---|
| The first closed loop oscillated at 160 to 240 MHz at full swing from any preset of 5 uA or more, while a 0.5 uA seed grew cleanly at 16 MHz. | The driver's steering pair had split tails joined by a degeneration resistor, and its tail devices sat in triode. When the pair was steered, the tail current followed the input, so xdrv and xneut moved together with ten times the rest gain (0.25 V/V instead of 0.026). CN then added to the C0 current instead of cancelling it. The c0_loop bench read -7.5 dB at rest but +7 to +20 dB with the driver inputs steered by 0.1 to 0.3 V. | One shared tail with 1 kohm per leg, and the steering inputs AC-coupled through a capacitive divider (0.29 pF into 0.43 pF) onto a bias that keeps the tail in saturation. The closed loop now runs at 16.06 MHz only, and c0_loop reads -7.0 dB. |
| At ff_cold the clock ran at 23.6 MHz: every other cycle carried a second, 2.6 ns pulse after the edge, while the crystal current still grew at 16 MHz. | CN of 1.9 pF over-neutralized C0 by about a third, because xneut swings about 16% more than the loaded xdrv, and by more at the bcs cap corner. The residue put a spike of some 30 mV on vtia at each driver edge, just after the comparator had crossed, and it crossed back. The c0_loop bench read -2.4 dB at ss_cold and -3.4 dB at ff_cold. | CN cut to 1.4 pF. The residue now has one sign, under-neutralized, at every corner (the loop phase at 4 MHz is +86 to +100 degrees), c0_loop reads -6.7 to -15.8 dB, and osc runs at 16.06 MHz at every corner. |
| The same parasitic oscillation persisted with an ideal supply, without CN, and with a 30 ohm, 5 pF snubber on xdrv. | These did not touch the cause above. | None needed after the steering fix. |
| The steady bench gave no figure at ss_cold, ss_hot and ff_cold. | Its two kicks (70 and 110 uA) did not bracket the equilibrium there: the steady current moves from about 50 to over 110 uA over the corners. | Three kicks (45, 90 and 160 uA), and the measurement picks the adjacent pair whose envelope slopes change sign. |
| The pulling_spread command failed at every point with 'unknown subckt'. | Its generated decks did not load the kit's standard cells for the clock load. | The decks include sg13g2_stdcell.spice. |
| The phase-noise bench read its drive from the peak-to-peak of xneut 600 ns after the start, while the driver's input coupling (about 1.2 us) was still settling and spikes rode on the edges. | Wrong node, window and measure. | The drive is the fundamental of xdrv over the last 16 periods of a 3 us run, with the crystal still far from its steady current. |
| In large signal xneut carries a third of the fundamental of xdrv (5.7 against 17.3 mV, the driver alone at tt through 1 kohm sources), and the driver's swing depends on its input drive (23 mV of fundamental from an ideal 1.2 V clock). | The two sides of the steering stage do not swing alike (30 against 14 mV at in_drv and in_neut), and the level node moves 4.5 mV with the steering state. The cause is not yet traced. | Open. CN was sized on the small-signal C0 loop, so the cancellation at the fundamental is weaker than that sizing assumes. |
| The open-loop bench stopped with 'Cannot compute substitute'. | ngspice parameters know no pi and no `**`. | The tuning capacitor is written as its value, 9.8201 pF. |
| Result files named after a loop variable (`pulling_$extra.txt`) were not written. | ngspice takes the dot as part of the variable name. | The two runs of each bench are written out, with fixed file names. |
| The phase-noise estimate read a noise factor of 50 dB. | The driver's level replica is fed by the difference of two bias currents, so its noise reaches xdrv with little filtering (the largest .noise contributions are the driver's bias mirror and tail). | Open. The level node needs a quiet, decoupled reference. |

## Transimpedance amplifier

| failure | cause | fix |
|---|---|---|
| With the real driver and comparator in place of bench stand-ins, the TIA loop gain crosses unity three times (158, 200 and 525 MHz at tt), and the first margin measure read only the last crossing. | The driver output and CN put a bump near 300 MHz in the loop gain. | The margin is now the smallest over every unity crossing (68.0 degrees at tt). |
| 26 degrees of phase margin at tt with the planned 0.3 pF Cf. | About 190 fF of gate and drain load on the gain node put the amplifier pole near 40 MHz. | A flat gain of about 16 set by a 8.7 kohm rppd load, a 0.2 um follower, and Cf raised to 1 pF (61.7 degrees at tt). |
| A high-gain, integrating amplifier gave tens of ohms of inductive input impedance at 16 MHz. | The input impedance is about Rf over the gain, which falls with frequency. | The gain is kept flat near 16 instead of relying on a dominant pole. |
| A 0.13 um follower left its gate 0.135 V below the supply at ss_cold and raised Rin to 195 ohm. | Short-channel threshold. | A 0.2 um follower and a 60/0.5 um input device. |
| The ib pin rose above the bias tree's compliance at ss_cold (0.664 V). | The cascode-gate drop resistor was too long. | Shortened to 40 um (0.62 V at ss_cold). |

## Driver

| failure | cause | fix |
|---|---|---|
| The flipped follower fell into triode (0.05 V drain to source). | The replica level was too high. | A longer follower (0.3 um) and a larger shift resistor. |
| The level node dropped 0.16 V while switching. | It was fed by the feed current less the pair current. | A 15 uA feed with wider replica devices; still marginal. |
| A wider follower raised Im(Zout) to 26 to 48 ohm. | Its gate capacitance couples xdrv into the pair output node. | Kept at 8 um. |
| A wider sink or push device did not lower Zout. | The limit is the fold node impedance, not the output transconductance. | Open. |

## Comparator

| failure | cause | fix |
|---|---|---|
| A plain output-to-input bias resistor put the interstage high-pass at (1 + A)/(RC), several degrees of lead at 16 MHz. | Miller multiplication of the feedback resistor. | A T network with a MIM at its midpoint (high-pass near 130 kHz). |
| The gain fell to 16 with long rhigh resistors on the outputs. | The rhigh model puts about half of its area and perimeter capacitance at each end. | A short rhigh at the output, a 2 pF coupling capacitor, and a DC-coupled q path. |
| A 33 kohm preamplifier load pushed the pair into triode at ss_hot (gain 18). | 0.8 V drop at 1.08 V. | 28 kohm loads, with gain from the stage load ratio. |
| The self-biased stage current spreads three times over the corners (62 to 186 uA at rest). | The inverter current follows the thresholds, not ib. | Open. A footer current source mirrored from ib is the next step. |

## Revised TIA

| failure | cause | fix |
|---|---|---|
| A folded NMOS stage into a common-source push-pull gave Rin of 39 ohm but 19.5 degrees of phase margin. | The gain-node pole sat near 40 MHz and the output pole near 170 MHz. | A common-gate input. |
| A follower between the gain node and the output gates took the margin to -33 degrees. | Its pole landed near the driver and CN bump at 300 to 400 MHz. | Removed. |
| AC-coupled complementary followers gave 60 to 92 degrees but Rin of 100 to 137 ohm. | Their 500 ohm output resistance loaded Rf, an output gain of 0.57. | A push-pull stage with gain and a local feedback resistor. |
| The first common-gate bias left the input device in triode with 20 mV across it. | xsns rested at 0.66 V. | The gate-bias drop retuned. |
| Input and load margins fell below 0.1 V hot and cold. | The gain node follows the sink's Vgs (75 mV over temperature) while xsns was a fixed drop, and an rhigh level shift added 40 mV. | xsns taken from a copy of the sink, the shift in rppd. The ss corners still end 0.01 to 0.03 V short (tia_margin, listed). |
| With the revised driver the margin fell from 60.6 to 40.2 degrees. | The driver's low high-frequency impedance puts C0 and CN to AC ground, about 3.5 pF at xsns against the input device's 1/gm of 1.1 kohm, a pole near 50 MHz inside a loop crossing at 219 MHz. Two to four Cf units gave only 45 to 48 degrees, and 0.72 pF more at xsns gave 38. | The input current doubled (1/gm halved) with a sink at xsns that keeps the extra current out of Rf, and an rppd output-stage feedback: 61.0 to 62.6 degrees at every corner. |
| A series rppd of 200 to 400 ohm at the input raised Rin at every corner with the same spread and cost 4 to 9 degrees. | fb joins xsns at the pad, so the resistor sits inside the loop, not in series with its closed-loop input. | Not used. |
| Rin runs from 28 ohm (ff_cold) to 71 ohm (ss_hot) and Im(Zin) is +9 to +20 ohm. | The loop gain at fs tracks the output-stage current (37 to 95 uA over the corners) and lags about 55 degrees there; the amplifier's bandwidth stalls near 0.9 GHz. | Open. |

## Revised driver

| failure | cause | fix |
|---|---|---|
| Zout was 35 + j7 ohm. | The fold-node gain was limited by the short follower's intrinsic gain of about 16. | A cascode on the follower drain and 40 uA through it. |
| An RC shelf on the fold node did nothing for Zout and cost margin. | The fold node is already capacitive at fs. | Removed. |
| The margin fell to 28 degrees after the cascode. | The output pole from the pin and C0 load. | An RC snubber on xdrv, 33 ohm and 30 pF (69 degrees). |
| xdrv sank by 40 to 90 mV while switching, with the follower and sink near triode. | The pair gates were biased at the level node, so the tail sat in triode at rest and drew more current when steered. | Gates biased 0.17 V above the level, a 2 um tail and more replica current. |
| The level fell to 0.42 V with a wider tail mirror. | The tail took 15 uA and starved the replica. | Tail w=5u l=2u (9.3 uA) and a 19 uA feed. |
| xdrv swung 13 mV for 17 mV at the reference. | The follower's body effect gives a gain of 0.77. | rppd loads sized 1.3 times up. |
| The xneut loop had 37 degrees of margin. | The CN load on a flipped follower. | A small snubber on xneut (53 to 64 degrees). |
| 15 to 20% overshoot after each edge. | Closed-loop peaking at 54 degrees of margin. | The larger snubber. |
| Im(Zout) is +4.4 to +8.8 ohm. | About 100 fF on the fold node against the follower and output transconductances. | Open; about twice the follower and output current would be needed. |
| CN times xneut cannot stay within 85 to 95% of C0 times xdrv at every corner. | The MIM moves by 10% at the cap corners while C0 is fixed. | CN centred between tt and ss; every corner stays under-neutralized. |

## Revised comparator

| failure | cause | fix |
|---|---|---|
| Tail currents came out at 33 and 81 uA instead of 25 and 50. | Narrow-width scaling between a 4 um diode and 10 to 20 um mirrors. | Every mirror made of 1 um fingers. |
| Inverters of different length and size rested at different trip points, so qd sat at a rail. | The trip point depends on length, width and current density. | One inverter cell at one footer density, AC-coupled to one replica. |
| Self-biased inverters with a shorted inverter load and a footer gave 2.9 ns of delay and 5.6 ns edges. | The load fights the main device and the footer starves the stage. | Plain inverters with bypassed footers. |
| Two preamplifier stages gave 0.04 V/ns at the inverter input. | Too little gain. | A third rppd-loaded stage (gain 30 at fs). |
| The degeneration lead gave only 8.5 degrees with 4 R by 5 C units. | gm Rs/2 near 0.5. | 6 R units in series by 5 C units in parallel, 12.3 degrees at tt. |
| After en rose with no input, the inverter chain toggled rail to rail every 0.6 to 0.7 us and never settled. | The self-bias of the first inverter through a T network, with its footer's bypass capacitor, formed a relaxation loop. | Every inverter AC-coupled onto a replica of its own cell, with no DC loop around it. |
| A single feedback resistor as self-bias oscillated at ss_cold (270 kohm) and relaxed at tt (840 kohm). | At a few uA the inverter's output pole is too low for a stable two-pole loop. | Dropped. |
| Hold resistors from the outputs to the shared trip node toggled. | The shared node closed a loop. | Dropped. |
| Both chains toggled together with a 420 to 540 ns period. | The footer drains kicked the bias diode node, which moved every tail and footer, a common-mode loop. | Filtered footer bias and no footer on the output inverter. |
| The gate delay is 1.2 ns at tt (1.0 to 1.7 ns over the corners) against 0.6 ns. | About 0.7 ns sits in the three rppd-loaded stages and the rest in the first inverter's slow input. | Open; the lead takes it out at tt, but not its change over the corners. |
| At ss_cold the small-signal gain at rest was about 12,000, so c0_loop read +18.9 dB and kloop a k of 2,932; the crossing at ss, -40 C and 1.08 V with typical passives showed the same. At tt, ff_cold and ss_hot the gain was 100 to 250. | The output inverter, footless, rested low because its gate sat at the trip point of a footered replica. The offset between the two trip points is the footer's drop, which falls from 0.33 V at tt to 0.05 V at ss_cold, where the inverter reached +16.6 dB against -21 dB at tt. Any fixed offset gives the same spread: from 0.05 to 0.3 V above the trip point the gain runs from -4 to -71 dB over the corners. | See the next rows. |
| A single lead of 6 R and 5 C units left phi at -22.2 degrees at tt; more units in the same stage gained only 2.6 to 7.7 degrees. | The lead of one degenerated stage saturates near gm Rs/2. | The lead split over the first two stages, 8 R and 8 C units each: -0.44 degrees at tt. A ninth C unit in the second stage moved phi the wrong way (-1.08 degrees). |
| Both squaring inverters were replaced by one inverter of the replica's own cell, AC-coupled onto that replica, so that it rests at its trip point at every corner, with an rhigh load to the trip node that bounds its gain. The gain from vtia to qd - qdb at fs then spread only from 35.8 to 47.0 dB over the corners and crossings, but c0_loop read -6.9 dB at tt, +4.3 dB at ss_cold and -0.5 dB at ff_cold. | The worst 0 degree crossing lies between 100 and 180 MHz, where the pad inductance and capacitance resonate and the neutralization no longer cancels C0, and where the lead's zeros lift the comparator's gain by about 7 dB over its value at fs. The two inverters of the old chain had rolled off there. A shorter load resistor lowered k by 9 dB and left c0_loop unchanged, and CN alone found no size that met every corner. | The third stage degenerated by twelve lead units (a flat cut of its gain, set by a ratio of rppd resistors) and CN 20.5 um square: c0_loop -7.2 to -18.7 dB and k 7.9 to 25.2 over the four corners. |
| The output inverter's edges into the driver take 8 to 14 ns from 10% to 90%, and qd swings 0.86 to 0.99 V. | Its footer carries a few microamperes, and the load resistor draws about 9 uA while qd is low, so the low level settles slowly. The transition through the trip point itself stays fast. | Accepted: the driver is AC-coupled and steers on the fast part of the edge. Pulling at tt moved from -0.18 to +1.0 ppm, the comparator line gaining 4.6 degrees and the driver line losing 1.7. |

The figures of the last three rows are from the schematic comparator with the extracted TIA: `signoff sim signoff/figxtal.toml c0_loop kloop --corner tt,ss_cold,ss_hot,ff_cold --samples 0` for c0_loop and k, the variants run the same way on copies of the netlist, `signoff sim signoff/xo_comp.toml comp_tran` for the edges and swing, and `signoff sim signoff/figxtal.toml pulling --corner tt` for the pulling.

## Comparator layout

The comparator is drawn by its own Magic script on the procedures that the TIA script uses. It is built of three bands stacked in signal order, each drawn as its own cell with its own routing channel and placed so that the p and n halves mirror each other about one vertical axis:

| band | contents |
|---|---|
| front (turned upside down) | input coupling capacitors and their rhigh bias, bias diode in two halves, stages 1 and 2 with their tails, loads, lead strings and lead banks |
| stage 3 | third stage with its degeneration string, output inverters with their coupling capacitors, gate bias and footers, the clock path |
| replica | trip replica with its capacitor, footer filters, enable inverter |

The input pairs are nested and common-centroid about the axis (dummy, stage-2 p and n halves, dummy, stage-1 p, n, n, p, dummy, stage-2 n and p halves, dummy), the third pair sits between its own dummies, and the rppd loads of each stage stand side by side between dummies above their pair. The lead and degeneration strings and the lead banks are rows of the TIA's Rf and Cf units with a dummy at each end. The degeneration string is drawn in two halves of six units on either side of its loads, joined on a channel track. The clock path stands on the qd side only, and the dummy gates that load qdb stand at the mirrored place.

Every net that stays in one band runs on that band's metal4 channel, with a track only as long as its terminals. The output inverters' gates and the clock path's internal node run on their own tracks just above the transistor row, the output nets and q just below it, so that neither reaches the channel and the gate and drain tracks of one inverter do not run side by side. The stage-2 outputs pass to the third stage on two metal5 lanes beside the loads. The nets shared by the bands (supplies, en, enb, nd, nf2, nf3 and trip) run on metal5 lanes at the left edge. Narrow multi-finger devices (fingers under 2 um) are drawn whole: their drains leave upwards on metal2 strips to a bar above the device, their sources downwards to a bar below it, and the gate through a via1 and via2 stack on its top strap.

Wiring capacitance per net, summed from the extracted netlist (signoff's netlist of xo_comp, every capacitor to any net), against the first drawing:

| net | first drawing (fF) | this drawing (fF) | target (fF) |
|---|---|---|---|
| qd, qdb | 207, 209 | 12.1, 12.6 | at most 30 |
| output inverter gates (xsqd_g, xsqdb_g) | 151, 154 | 20.2, 21.6 | at most 20 |
| d1n, d1p | 37.0, 36.1 | 18.1, 17.0 | at most 20 |
| d2p, d2n | 46.0, 45.3 | 24.1, 25.8 | at most 20 |
| d3n, d3p | 76.3, 89.8 | 18.2, 18.8 | at most 20 |
| s1p, s1n | 137, 131 | 61.5, 65.5 | as small as the lead banks allow |
| s2p, s2n | 141, 142 | 62.5, 66.4 | as small as the lead banks allow |
| s3p, s3n | 68.5, 65.5 | 22.6, 22.1 | |
| inp, inn | 79.4, 80.7 | 37.1, 31.4 | |
| qa, q | 50.2, 38.7 | 6.9, 5.6 | |
| vq, vqa | 34.9, 24.5 | 22.3, 15.9 | |
| footer nodes (xsqd_v, xsqdb_v) | 101, 102 | 29.2, 23.3 | |

The pairs of the signal path are within 10% of each other. Three pairs are not, for reasons the layout cannot remove. The MIM bottom plate alone puts 4.7 fF on its net and the top plate 2.5 fF, and the schematic gives inp the bottom plate of cin but inn the top plate of cref (inp 37.1 against inn 31.4 fF, both next to 1 pF). The footer of qd shares its side of the row with the clock path, so its node carries 6 fF more than that of qdb, next to 0.6 pF of bypass capacitor. Each output inverter gate carries one bottom plate of its coupling capacitor, and the gates of qd and qdb end 0.2 and 1.6 fF over their target. The stage-2 outputs miss their target by about 5 fF, because each lane passes both bands' resistor rows and the third band's transistor row on its way to the third pair. The three pairs of floating nets of 12 to 50 fF in the netlist are the nSD marks over the rhigh bodies.

| failure | cause | fix |
|---|---|---|
| LVS refused the comparator netlist. | The wiring estimates were ideal capacitors. | Removed; the extracted comparator carries its own wiring. |
| Via1 width errors at every resistor end once the cells were kept apart in the GDS. | The stacks on the resistor heads put a second via1 over the heads' own via1, and Magic cut the two apart. | The stacks on resistor heads start at metal2, with a metal2 pad for its minimum area. |
| Drain and source metal2 bars 0.04 um apart on the mirrors, replicas and inverters. | Their fingers are 0.5 or 1 um wide, too narrow for two bars over the diffusion. | First drawn as single-finger devices in parallel. These cost a gate stub, a drain riser and a guard ring per finger, so the narrow devices are now drawn whole, with the drain bar above and the source bar below the device. |
| Metal1 and metal2 spacing errors on the 0.3 um switches. | A via on drain or source sits 0.155 um from the gate contacts above and below. | The bottom gate contact is left out and the vias sit 0.1 um lower. The NMOS switches have no guard ring, because its pSD then came within 0.3 um of the gate. |
| pSD.i on the replica's 0.3 um PMOS switch (repoff). | Without the bottom gate contact the n-tap ring sits 0.07 um from the gate end and cuts the pSD back. | repoff has no ring of its own; an nwell drawn over the gap joins its well to that of the replica PMOS beside it, whose ring ties it. |
| With the comparator extracted, phi fell by 5.9 degrees at tt and 6.8 degrees at ss_hot, and pulling at ss_hot reached -7.5 ppm against -3.5 ppm on the schematic. | The wiring of the high-impedance stage outputs (17 to 26 fF on d1, d2, d3 and the output inverter gates, against rppd loads of about 15 kohm) adds poles near 400 to 600 MHz, about 1 ns of delay in all. | Open. One more lead unit is the next step: a MIM unit across the middle six units of the third stage's degeneration gave +5.9 degrees at tt on the schematic, with c0_loop -11.4, -3.2, -13.4 and -5.8 dB at tt, ss_cold, ss_hot and ff_cold (schematic), which the extracted comparator's 3 to 5 dB of extra roll-off would bring under -6 dB. It is drawn now (next row). |
| The lead unit across the middle six degeneration units of the third stage (deg3_3 to deg3_9), now drawn, gave +2.3 degrees at tt and not the +5.9 expected. With the comparator extracted, pulling reads -0.44 ppm at tt, -6.03 ppm at ss_cold and -5.85 ppm at ss_hot (phi -1.1, -13.2 and -10.1 degrees). With the comparator as a schematic, c0_loop reads -4.6 dB at ss_cold and -5.7 dB at ff_cold against -6 dB. | The unit shorts half of the degeneration above fs, so the third stage's gain rises where the C0 loop crosses 0 degrees, and on the schematic no wiring rolls it off there. Extracted, c0_loop reads -13.5 and -9.2 dB at the same corners. | Open. The unit makes up about a third of the lag of the drawn wiring, so both ss corners still miss 5 ppm. The whole-core benches read the comparator's extraction, so c0_loop is judged there; on the schematic it misses at ss_cold and ff_cold. |
| With a second lead unit drawn in place of the mirrored dummy, pulling still misses at ss_cold: -5.51 ppm (phi -12.1 degrees), against +0.14, -4.82 and +1.55 ppm at tt, ss_hot and ff_cold, with both drawn blocks extracted. c0_loop reads -12.5 dB at ss_cold and -8.2 dB at ff_cold. | The second unit adds only 1.4 degrees at tt and 1.1 at ss_cold, against 2.3 for the first, and the comparator line still falls by 11 degrees from tt to ss_cold. | Open. ss_cold lacks about 1.1 degrees, and the second unit took 1 dB of the C0 loop margin at ff_cold. The two units stand mirrored at the outer ends of the degeneration halves, and the tap tracks lie between those of s3p and s3n in string order, so deg3_3 and deg3_9 carry 35.5 and 35.4 fF. |
| The whole-core benches run about 2.5 times slower with the comparator extracted (comp_tran at tt took 91 s of CPU on the schematic and about 250 s extracted, extraction included). | The extraction gives one device for every finger (152 transistors against 34 in the schematic) and 57 floating conductor pieces, each a node of its own. | The CI run of the sign-off with the comparator extracted was still in phi_check after 70 minutes on 8 cores, past what CI allows. The whole-core benches first read the comparator's schematic again. They now read both drawn blocks through tools/reduce_extraction.py, which merges the fingers into one instance with m and takes the floating pieces out by the star-mesh transform. On tia_swing at tt the merged fingers printed the same figures as Magic's netlist to five digits, the star-mesh step moved vtia by less than 0.2 uV, and the run took 28 s of CPU against 83 s; the floating pieces, tied to ground through 1e15 ohm, were most of the cost. |
| pSD.i and pSD.j on every narrow multi-finger device when first drawn whole. | Their bottom gate contacts were left out, with the same effect as on repoff. | Gate contacts at both ends. The generator's gate vias are left out instead, because their metal2 strap would short the drain and source strips. |
| V1.c1 on the gate via of every narrow multi-finger device. | Without the generator's gate vias the gate strap is 0.16 um high, narrower than the via, so no side of the via had 0.05 um of metal1. | The via's metal1 pad is widened to 0.36 um along the strap. |
| Every narrow NMOS with eight fingers came out with 0.3 um fingers. | Tcl divided the integer width by the finger count (4 / 8 = 0) and the generator took its minimum. | The finger width is computed in floating point. |
| vdd and vss shorted once NMOS and PMOS devices shared a row. | The rail riser of an NMOS run sits 0.5 um inside the run, on top of the source stack of a PMOS just before it. | 2 um more space at every change of device type. |
| M3.e at the 1 um clock-path PMOS (qap) and its mirrored dummy (qadp): the vdd riser ran 0.225 um from the gate riser over 3.4 um, against 0.24 um beside a line wider than 0.39 um. The sign-off's DRC did not report it; tools/wide_space.py marks both places. | The rail of a PMOS run ended at its last device and its riser stood 0.5 um inside it, over the device; on a single-finger PMOS the gate riser is at the device's centre, 0.725 um away. | The PMOS rail runs on 2.3 um past its last device, so its riser stands beside it, in the room left at each change of device type. `make drc` checks the wide-line space rules in CI. In the whole sign-off afterwards, with both drawn blocks extracted, pulling moved by at most 0.03 ppm at the four corners and the overtone margin at ff_cold from 32.6 to 32.2 dB; comp_duty stayed at 48.4 to 50.2%. |
| Every lead string was shorted to vss. | The metal1 straps between unit heads crossed the substrate guard ring of every rppd unit. | Straps on metal2. |
| On the first drawing comp_tran read a clock duty of 56.6 to 65.3% over the corners (60.5% at tt), a gain at fs of 17 to 29 and a delay of 2.6 to 4.7 ns, against 49.7 to 50.1% on the schematic. With it in the core, kloop read k of 3.89 and t90 of 2.82 ms at tt. | The cell was one row 1.1 mm wide, and every net ran a metal4 track from its leftmost to its rightmost terminal, so the high-impedance stage outputs carried 36 to 209 fF. The extracted netlist without its wiring capacitors gives 49.9% and a gain of 45.9 at tt, so the devices are not the cause. | Three bands by signal flow with local tracks, as above, and the clock path fix below. comp_tran now reads 50.0 to 50.3% over the corners, a gain of 42.1 and a delay of -3.76 ns at tt. With it in the core, kloop reads k of 9.4 and t90 of 1.68 ms at tt (7.2 to 22.7 and 1.23 to 2.23 ms over the corners), and c0_loop -10.1 to -21.5 dB. |
| With qd and qdb cut to 22 fF the duty still read 56.3% at tt. | The clock path's first inverter output (qa, a 0.5 um NMOS on a footer) ran 170 um across the footers and tails and carried 40 fF, which skews its rise against its fall. The same netlist without the capacitors of qa, q, vqa and vq gives 49.7%, without those of the output inverters 56.1%. | The clock path sits beside the output inverter, and qa and q run on their own tracks outside the channel (under 10 fF each). |

## Measurement

| failure | cause | fix |
|---|---|---|
| The powerup bench could not judge settling: a node was "still moving" at every corner. | qd and qdb of the revised comparator rest near 0 V, where 2% of the final value is far below any ripple. | settle_time takes a floor of 1% of the supply. |
| The drain-source margins of tia_swing could not be read on the extracted TIA. | Its devices are flat fingers without their schematic names. | The bench prints drain-source voltages from nodes; the margin row is listed. |
| The first crossings run reported half of its runs as errors. | Parallel runs of one bench shared signoff's output folder. | Each run gets its own --out folder. |
| The open-loop phase was still settling at the end of the 2.5 us pulling and phi_check runs. Read over the last 16 periods, phi lay 0.05 deg (tt) and 0.45 deg (ff_cold) from its settled value. | The tuned 10 uH branch settles with a time constant near 0.3 us (0.37 us at ff_cold, where Rtot is 54 ohm), and a 16-period window reaches back to 1.5 us. | Phases are read over the last six periods of 2.1 us runs. At a 0.1 ns step, phi then lies 0.03 deg from its settled value at tt and as close as before at ff_cold. |
| The whole sign-off of the core needed about 307 CPU minutes against the 200 that keep CI within 120 minutes on 2 cores. | Every transient ran at a 0.1 ns step limit, which set the step almost everywhere. steady ran a third kick whose run its interpolation did not use, and the open-loop, kloop and phase-noise runs went on after their figures had settled. | steady runs its middle kick and then only the neighbour that the middle slope points to, 1.8 us each. pulling and powerup, which are not judged on the crystal envelope, limit their step at 0.2 and 0.5 ns. The open-loop runs last 2.1 us, the kloop limiting run 0.8 us after a kick at 0.1 us, and the phase-noise run 2 us. The total is about 190 CPU minutes. |
| The driver loop bench on the top level stopped with 'unknown subckt' for the driver core. | signoff supplies only the cells that a deck instantiates by name, and the driver core was a subcircuit in the driver's netlist, not a cell. | The driver cell itself has the loop port pairs, and the core passes them out to the top level, which joins them. |
| With the real comparator at the driver inputs, the flat top of xdrv read 33% at tt against 14% with ideal edges. | The comparator's edges take about 4 ns, so xdrv starts to move before the input crossing that ended the window. | The windows run from 3 ns after each crossing to 3 ns before the next (13.0% at tt). |
| `make layout` stopped in `signoff extract signoff/xo_comp.toml` once that configuration read the reduced netlist. | signoff checks that a configuration's extracted file exists before it extracts, and the reduced netlist is made from that extraction. | The Makefile extracts through a configuration with the layout alone, written to build/layout/. |
| phi_agreement read 1.38 degrees at ss_hot, against 0.08 to 0.24 at the other corners. | phi_check interpolated the closed loop's reactance linearly between kicks at 70 and 120 uA, and the reactance bends with the current, because the comparator's lead shrinks as its stages limit. | One more closed-loop run, kicked at the steady current that the four kicks point to, and the interpolation taken between it and its neighbour (0.04 degrees at ss_hot; design notes, Pulling). |

## Pulling

The pulling bench opens the loop at vtia and splits phi into lines, each the phase from one node to the next at the unity point: the comparator line runs from its input to qd - qdb and holds the lead, the driver line from qd - qdb to xdrv, the crystal line from xdrv to the motional current (Rtot, C0 and the pins, and the reactances Im(Zout) + Im(Zin) of the loop), and the TIA line from the motional current to vtia. The lines add up to phi. A lag is negative.

### Attempts

| attempt | what changed | tt | ss_cold | ss_hot | ff_cold | spread at tt |
|---|---|---|---|---|---|---|
| first cut | (first-cut blocks, old open-loop bench) | -18.1 ppm | | -43.7 ppm | -9.1 ppm | 15.9 ppm |
| 1 | revised TIA (schematic) and driver, first-cut comparator | -11.5 ppm | -16.1 ppm | -21.6 ppm | -6.1 ppm | 11.7 ppm (TIA extracted) |
| 2 | revised comparator with a +12 degree lead of 6 R and 5 C units in its first stage, TIA extracted | -9.4 ppm | | | | |
| 3 | the lead split over the first two stages, 8 R and 8 C units each, TIA extracted | -0.18 ppm | -4.14 ppm | -4.72 ppm | +1.29 ppm | 2.77 ppm |
| 4 | one output inverter at its own trip point, third stage degenerated by twelve units, CN 20.5 um square (for the C0 loop, not for pulling), TIA extracted | +1.00 ppm | -4.22 ppm | -3.52 ppm | +2.09 ppm | 4.06 ppm (-0.25 to +3.81) |
| 4, comparator drawn | the same circuit with the comparator and the TIA extracted | -1.35 ppm | -7.21 ppm | -7.51 ppm | +0.78 ppm | 3.50 ppm (-2.51 to +0.99) |
| 5 | one MIM lead unit across the middle six units of the third stage's degeneration, both drawn blocks extracted | -0.44 ppm | -6.03 ppm | -5.85 ppm | +1.27 ppm | |
| 6 | a second such unit in place of its mirrored dummy | +0.14 ppm | -5.51 ppm | -4.82 ppm | +1.55 ppm | |
| 7 | six C units instead of eight in each of the first two stages | +0.95 ppm | -4.02 ppm | -2.77 ppm | +1.71 ppm | 4.11 ppm (-0.34 to +3.77) |

Attempt 1 was run by `signoff sim signoff/figxtal.toml pulling --corner ...` and `... pulling_spread --corner tt`, attempts 2 and 3 the same way. Attempt 2 was run at tt only, which showed the lead to be about 20 degrees short. The corners of attempt 4 come from a whole `signoff run signoff/figxtal.toml` with the comparator as a schematic, and its spread from `signoff sim signoff/figxtal.toml pulling_spread --corner tt` after the pulling bench's step limit was raised to 0.2 ns (which moves phi by -0.04 degrees at tt). The row with the comparator drawn comes from the sign-off run of CI on a clean clone, with both drawn blocks extracted. Attempt 4 was made for the C0 loop and the start-up, and it costs spread: the comparator line now moves by 13 degrees over the corners, against 8.5 before, because the output inverter's edges into the driver slow down as its footer current falls. Attempts 5 and 6 were run by `signoff sim signoff/figxtal.toml pulling --corner ...` on the drawn units, each corner once. Attempt 7 comes from a whole `signoff run signoff/figxtal.toml` with both drawn blocks read through their reduced extractions. It meets 5 ppm at every corner, and its spread is the widest yet: from -40 to 85 C at 1.2 V the steady amplitude at vtia falls from 146 to 83 mV, so the first two stages limit less and keep more of their lead (the comparator line goes from +28.4 to +34.2 degrees), and the driver line gains 2.4 degrees.

### Trials for attempt 7

With two third-stage units drawn (attempt 6), ss_cold still missed. The trials below were run on the reduced extraction of the drawn comparator, with units added to or taken out of its netlist and its schematic by hand, so that the wiring of an added unit is missing. Each row is one `signoff sim` run of pulling or c0_loop at the corner named, with a scratch configuration that points at the edited netlists. The hand-added second unit of attempt 6 had matched its drawn form within 0.01 ppm.

| trial, from attempt 6 | pulling ss_cold | pulling ff_cold | c0_loop ff_cold |
|---|---|---|---|
| attempt 6 as drawn | -5.51 ppm | +1.55 ppm | -8.18 dB |
| a third unit across deg3_3 and deg3_9 | -5.27 ppm | +1.72 ppm | -7.64 dB |
| one unit across the whole third-stage degeneration | -3.27 ppm | +2.74 ppm | -5.12 dB (missed) |
| two more C units in the first stage | -6.54 ppm | +1.23 ppm | -8.07 dB |
| two more C units in the second stage | -6.20 ppm | +1.23 ppm | -8.11 dB |
| two fewer C units in the first stage | -4.77 ppm | +1.54 ppm | |
| four fewer C units in the first stage | -5.00 ppm | +0.93 ppm | |
| one fewer C unit in each of the first two stages | -4.70 ppm | +1.72 ppm | -8.32 dB |
| two fewer C units in each (attempt 7) | -4.04 ppm | +1.71 ppm | -8.54 dB |
| three fewer C units in each | -3.71 ppm | +1.44 ppm | |

The lead of the first two stages is lost where they limit. In the open-loop runs of phi_check at ss_hot (attempt 5), the comparator line read +22.1 degrees with a 90 mV sine and +15.6 degrees with 180 mV. ss_cold runs at the largest amplitude of the slow corners (124 mV), so it loses the most. With fewer C units the zero sits higher, and the lead at fs holds up better once a stage limits. Attempt 7 takes two C units out of each stage. Three fewer would gain 0.3 ppm more at ss_cold, but k at ss_hot, which is 6.2 with two fewer, would fall further with the gain at fs (kloop was not run for that trial).

### Budget at attempt 7

| line, signed at fs | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| comparator, lead included (deg) | +31.58 | +21.67 | +27.70 | +32.45 |
| driver (deg) | -5.83 | -6.25 | -6.21 | -6.19 |
| crystal, C0, pins and loop reactance (deg) | -17.19 | -17.11 | -18.12 | -15.46 |
| TIA (deg) | -6.16 | -7.19 | -8.16 | -4.59 |
| source resistance (deg) | -0.04 | -0.04 | -0.04 | -0.04 |
| sum = phi (deg) | +2.36 | -8.92 | -4.83 | +6.18 |
| Rtot, dX method (ohm) | 78.8 | 87.8 | 112.3 | 54.0 |
| steady amplitude at vtia (mV) and crystal current (uA) | 112, 121 | 124, 124 | 85, 84 | 153, 181 |
| signed pulling (ppm) | +0.95 | -4.02 | -2.77 | +1.71 |

These figures come from the whole sign-off run of attempt 7, with both drawn blocks extracted.

The crystal line is the largest lag after the lead. It holds about 17 degrees of loop reactance, Im(Zin) of the TIA (+9 to +20 ohm) and Im(Zout) of the driver (+4 to +9 ohm), both inductive because the amplifiers' loop gains lag at fs. The comparator line moves by 11 degrees from ff_cold to ss_cold, because its delay (comp_tran) is not yet small, its output edges slow down where the footer current falls, and ss_cold runs at a large amplitude, where the first two stages limit and lose part of their lead. Both exceed their shares of the budget (2.5 ohm and 4 degrees from tt to any corner), so the corners sit within 5 ppm only because their shifts partly cancel.

### Budget with the MOS capacitor from qd

| line, signed at fs | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| comparator, lead included (deg) | +28.32 | +19.40 | +24.51 | +29.43 |
| driver (deg) | -5.30 | -5.51 | -5.92 | -5.29 |
| crystal, C0, pins and loop reactance (deg) | -15.78 | -15.75 | -16.34 | -14.40 |
| TIA (deg) | -7.73 | -8.68 | -10.08 | -5.83 |
| source resistance (deg) | -0.04 | -0.04 | -0.04 | -0.04 |
| sum = phi (deg) | -0.53 | -10.59 | -7.87 | +3.88 |
| Rtot, dX method (ohm) | 78.8 | 87.6 | 112.3 | 54.0 |
| steady amplitude at vtia (mV) and crystal current (uA) | 111, 119 | 123, 123 | 85, 83 | 152, 179 |
| signed pulling (ppm) | -0.21 | -4.77 | -4.53 | +1.07 |

These figures come from the whole sign-off run with the capacitor in place and both drawn blocks extracted. Against attempt 7 the capacitor moves the comparator line by -2.3 to -3.3 degrees, the driver line by +0.3 to +0.9, the TIA line by -1.2 to -1.9 degrees (it injects qd's edges into xsns and adds its junctions there) and the crystal line by +1.1 to +1.8 degrees.

### Open loop against closed loop

phi_check runs the pulling bench's open loop beside a closed loop kicked at four currents, and compares phi from both at the steady current. The gap in degrees:

| attempt | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 4, comparator as a schematic | | | 1.59 | |
| 5, both drawn blocks extracted | 0.36 | 0.64 | 1.56 | 0.28 |
| 7, both drawn blocks extracted | 0.19 | 0.08 | 1.38 | 0.24 |
| 7, comparator driven from a TIA replica in the open loop (not kept) | | | 1.12 | |
| 7, closed loop read again at its steady current | 0.06 | 0.37 | 0.04 | 0.02 |

Attempt 4 was run at ss_hot alone, and attempt 5 by `signoff sim signoff/figxtal.toml phi_check --corner ...` at each corner. The first row of attempt 7 comes from its whole sign-off run.

At ss_hot two causes were tried. The open loop's 100 ohm source was replaced by a transistor replica of the TIA, driven through 1 kohm and 100 pF at its input, so that the comparator saw the TIA's own output impedance. That moved the gap by 0.26 degrees only. Then one closed-loop run was kicked at its steady current (86.6 uA). It read a reactance of -9.29 ohm, phi -4.73 degrees, and so agreed with the open loop within 0.07 degrees. The bench had interpolated the reactance linearly between its kicks at 70 and 120 uA. Over those kicks the reactance runs +0.24, -20.7, -28.8 and -32.2 ohm at 70, 120, 170 and 230 uA, because the comparator's lead shrinks as its stages limit, and the straight line read -6.7 ohm at the steady current. phi_check is now a command bench. It runs the four kicks, estimates the steady current from them, runs the closed loop once more kicked at that current, and interpolates between that run and its neighbour across zero envelope slope. The last row comes from `signoff sim signoff/figxtal.toml phi_check --corner ...` at each corner. The steady bench interpolates its closed-loop pulling (closed_ppm, which no row reads) the same way and has the same error.


## Third overtone

The overtone bench seeds both motional branches at 1 uA, runs the whole core for 6 us and fits the growth rate of each branch's envelope from 2 us on. Its mode ratio extrapolates both rates from equal 1 nA seeds to the moment the base tone reaches 90 uA. The trials below used a small-signal form of the same question: a source in series with each branch, the other branch in place, gives the resistance R that the core presents at that tone, and the growth rate (R - Rm) / (2 Lm). On the circuit before the fix it read 13.0 and 16.7 per ms at tt against 12.75 and 16.35 from the transient, and 12.1 and 27.1 per ms at ff_cold against 11.9 and 26.5.

| failure | cause | fix |
|---|---|---|
| From equal seeds the overtone grew faster than the base tone at tt, ff_cold and the four cold crossings, and a tone that leads keeps the limiting loop. Mode ratios: -28.0 dB at tt, -122.3 at ff_cold, -40.0 at tt_cold_low, -97.6 at tt_cold_high, -59.8 at ff_cold_low, -111.9 at ss_cold_high (+48.5 at ss_cold, +89.0 at ss_hot). | The comparator's lead raises the small-signal loop gain above fs, and nothing in the loop selected the base tone. At f3 the loop lagged by 52 degrees at tt but only 19 at ff_cold, so the core presented 1247 ohm to the overtone against 417 ohm to the base tone there. | A MOS capacitor from qd into xsns, described below. |
| Every element that added lag at f3 in the comparator also lagged the limiting loop at fs. ss_cold had 2.1 degrees of room to the 5 ppm row and ss_hot 3.9. | A pole or a lead acts on the sine at the comparator's input in both states. Even a capacitor on the squarers' outputs, which the limiting squarers drive hard, cost about a third of its small-signal phase in the limiting loop. | Neutralization instead: a path from the comparator back into xsns acts through the small-signal loop gain, and once the loop limits it carries only the edges of qd. |
| More CN made the C0 loop fail at ss_cold. | The wcs MIM raises CN while C0 stays, and the residue changes sign near 110 MHz. | The extra neutralization comes from qd, ahead of the driver's delay, and from a device that is weak at the slow corners. |

### Trials

Each trial was run as a scratch deck outside the project, on the reduced extractions of both drawn blocks: the small-signal growth ratio at the four corners and eight crossings, the C0 loop and the TIA loop in the benches' own forms, and one open-loop transient per corner at the previous circuit's unity amplitude. The ratio below is the overtone's growth rate over the base tone's at ff_cold; 0.80 gives 20 dB. The phase is the shift of the open-loop phi at ss_cold and ss_hot.

| trial | ratio at ff_cold | open-loop phi shift at ss_cold, ss_hot | verdict |
|---|---|---|---|
| previous circuit | 2.24 | | |
| third-stage lead units taken out | 1.82 | | not enough alone |
| MIM 8 um square across the first stage's loads | 1.08 | -15.7 deg at ss_cold (pulling bench) | the limiting loop loses the whole pole |
| MIM 10 um square from qd and from qdb to ground | 0.81 | -8.9 deg at ss_cold (pulling bench) | pulling over 5 ppm |
| the same with a longer squarer load (40 um rhigh) and 8 um MIMs | 0.78 | -7.0 deg at ss_cold (pulling bench) | pulling over 5 ppm |
| squarer and replica devices 0.5 um long | 2.06 | 0, -2.5 deg | not enough |
| CN 27 um square | 1.58 | 0 at ss_cold (pulling bench) | C0 loop +4.1 dB at ss_cold |
| MIM 9 um square from qd into xsns, CN 18 um | 0.74 | -2.5, -5.4 deg | pulling over 5 ppm at both slow corners |
| second squarer on d3n driving an 8 to 15 um MIM into xsns | 0.82 to 1.00 | about -1.3 deg | C0 loop or TIA margin missed at a corner or crossing |
| NMOS capacitor 68 um by 0.13 um from qd into xsns (kept) | 0.77 | -1.7, -3.0 deg (pulling bench) | see below |

### The kept design

The NMOS capacitor has its gate on qd and its source and drain on xsns. qd rests at the squarers' trip point, which runs from 0.58 V at ss_cold to 0.94 V at ff_cold and is highest at 1.32 V, while xsns rests near 0.41 V. The device is therefore inverted, and the neutralization strong, at the corners where the overtone grows fastest, and mostly depleted at the slow corners, where the pulling has the least room. It sits in xo_drv and is driven from the driver's input port, as CN is driven from the driver, so that the TIA loop bench opens it together with the rest of the outer loop.

Its width was set between the overtone at ff_cold and the agreement of the open and closed loop there. The closed loop sees the qd edges that the capacitor injects into xsns, the open loop does not, and at ff_cold the closed loop's reactance bends steeply with the current near its steady point.

| width | mode ratio at ff_cold | phi_agreement at ff_cold |
|---|---|---|
| 64 um | 16.3 dB | 0.954 deg |
| 68 um (kept) | 19.7 dB | 0.985 deg |
| 72 um, CN 20.5 um | 22.7 dB | 1.012 deg |
| 80 um, CN 20 um | 26.5 dB | 1.058 deg |

Each row comes from `signoff sim signoff/figxtal.toml overtone --corner ff_cold` and `... phi_check --corner ff_cold` on that netlist. At 68 um every other row of the sign-off holds at every corner where it held before, and the base tone grows faster than the overtone at every corner and at every crossing of crossings/crossings.toml (32.1 dB at ss devices with bcs passives and more elsewhere), but at ff_cold by 19.7 dB against the 20 dB of the row, which stays listed. The capacitor is strongest with fast devices when hot, where no overtone threatens: at ff devices, 85 C and 1.08 V it takes kloop's k from 2.97 to 2.72 and t90 from 2.58 to 2.77 ms, over the project's 2.7 ms, and that crossing stays listed. It also loads qd alone and slows its falling edge most, so the duty cycle of clk sits at 47.3 to 48.7% over the corners and 46.2% at worst over the mismatch samples, against 49.5 to 50.2% and 48.5% before. The changes of the next section later raised the ratio at ff_cold to 32.8 dB and the duty to 48.6 to 49.8%.

## Fast devices when hot

| failure | cause | fix |
|---|---|---|
| At ff devices, 85 C and bcs passives the loop settled below the comparator's limiting. At 1.32 V and 1.08 V the pulling bench read +8.78 and +5.30 ppm (phi 16.3 and 10.4 deg), steady read 41.7 and 38.1 uA, drive levels of 5.3 and 4.5 nW and duties of 44.1 and 44.5%, and kloop a k of 1.54 and 1.36 with t90 of 7.0 and 11.3 ms. | Three gains fall together there. The squarers' footers held 2 uA at a trip point near 1.05 V, so qd swung only about 0.45 V and the steering pair never switched fully, the rhigh loads of the squarers lose half their value from ss_cold to ff hot, and the driver's follower and its cascode were pushed out of saturation: xdrv rested at 0.29 V against a fold node at 0.45 V, leaving 0.10 and 0.06 V across the two. The comparator's first stages then keep more lead at the low amplitude, so phi rises. | A Widlar leg for the driver's bias, an rhigh level resistor in the driver, and squarer footers of 2.5 times the current, below. |
| The steady bench gave no figure at these corners. | Its low kick of 60 uA still lay above the steady current. | A third kick at 30 uA runs when the low kick's envelope still falls. |

### Trials

Each trial ran on a scratch copy of the project by `signoff sim` of the project's own benches, with both drawn blocks as their reduced extractions (the footer trials with the footers' length edited in the comparator's reduced netlist as in its schematic). Hot 1.32 V and hot 1.08 V are ff devices at 85 C with bcs passives, the corners ff_hot_high_bcs and ff_hot_low_bcs of crossings/crossings.toml.

| trial | k hot 1.32 V, hot 1.08 V | c0_loop at ss_cold (dB) | pulling at ss_cold, ss_hot, hot 1.32 V (ppm) | verdict |
|---|---|---|---|---|
| previous circuit | 1.54, 1.36 | -6.30 | -4.77, -4.53, +8.78 | |
| Widlar leg for the comparator and the driver | | | | the gain from vtia to qd at hot 1.32 V moved from 13.7 to 14.4 and the driver's from 8.0 to 7.9 mV/V, while both fell at tt (32.5 to 28.1 and 15.9 to 14.0 mV/V) |
| sink 4 um wide and cascode 16 um wide | 2.28, 1.58 | -5.38 | -, -, +4.35 | C0 loop missed at ss_cold |
| the same with CN 20 um and 19.5 um | 2.28, 1.58 | -6.50, -7.79 | -5.55 (CN 19.5 um), -5.63, - | the narrow sink lags the driver at the slow corners; overtone at ff_cold 17.9 and 15.8 dB |
| cascode 16 um wide and an rhigh level resistor | 2.09, 1.58 | -7.58 | -5.09, -5.02, +5.46 | the wide cascode lags the driver at the slow corners |
| Widlar leg for the driver alone | 1.49, 1.50 | -11.08 | -, -4.53, +10.1 | the pair is not steered fully at hot, so a larger tail gives no larger drive |
| Widlar leg, wide cascode, rhigh level resistor, coupling capacitor to ground 7 um square | 2.73, 2.35 | -7.50 | | the gain rises at every corner alike |
| Widlar leg, wide cascode, rhigh level resistor, footers 5 um long | 2.79, 2.40 | -11.35 | -5.14, -4.58, +5.38 | the wide cascode again |
| Widlar leg, rhigh level resistor, footers 5 um long | 2.87, 2.32 | -8.70 | -4.65, -4.14, +5.29 | hot 1.32 V just over 5 ppm |
| Widlar leg, rhigh level resistor, footers 4 um long (kept) | | -8.50 | -4.70, -4.42, +4.38 | |

The trial figures at the two hot corners come from `signoff sim` of the project's benches at ff, 85 C, bcs passives; the pulling bench runs its open loop at the unity amplitude. The first row of the table is the circuit before this change, on the same benches. The figures of the kept design below come from the whole `signoff run signoff/figxtal.toml` and from `make crossings`, both with both drawn blocks extracted.

### The kept design

The driver's 10 uA now comes from a Widlar leg in the bias tree: a 48 um device of twelve fingers like the tree's 4 um diode, on the same gate, with 52 squares of rppd under its source. Its current follows the difference of two gate voltages over an rppd resistor. A sizing run of the leg alone (10 uA into the diode, 60 squares) gave 7.8 uA at ss_cold, 10.0 uA at tt and 12.3 uA at ff, 85 C, 1.32 V with bcs passives; in the core 60 squares gave 9.5 uA at tt, and 52 are drawn. The driver's swing, its tail current times an rppd load, so no longer falls where the crystal current would. The driver's level resistor is rhigh (19 squares), whose resistance falls by about a quarter at bcs and by 13% from 27 to 85 C, so xdrv rests at 0.27 V instead of 0.29 V at ff, 85 C, 1.32 V, which leaves the follower and its cascode more drain voltage (the gain from the steering pair's output to xdrv at fs rose from 0.43 to 0.54 there). The squarers' footers and their replica's are 4 um long instead of 10 um, so their current, about 2.5 times as large, pulls qd well below the trip point when hot and the steering pair switches fully. The comparator layout changed only in these three lengths and signs off with zero DRC errors and an LVS match.

| line, signed at fs | tt | ss_cold | ss_hot | ff_cold | ff, 85 C, bcs, 1.32 V | ff, 85 C, bcs, 1.08 V |
|---|---|---|---|---|---|---|
| comparator, lead included (deg) | +26.38 | +20.43 | +23.30 | +27.23 | +30.67 | +30.19 |
| driver (deg) | -4.17 | -5.77 | -4.62 | -4.10 | +1.99 | -0.09 |
| crystal, C0, pins and loop reactance (deg) | -15.59 | -15.27 | -16.25 | -14.12 | -15.21 | -16.16 |
| TIA (deg) | -7.95 | -9.29 | -10.16 | -6.19 | -7.93 | -8.47 |
| sum = phi (deg) | -1.37 | -9.93 | -7.77 | +2.77 | +9.49 | +5.42 |
| Rtot, dX method (ohm) | 79.5 | 92.1 | 111.5 | 54.9 | 89.6 | 93.3 |
| unity amplitude at vtia (mV) and crystal current (uA) | 111, 118 | 96, 96 | 92, 90 | 132, 155 | 79, 93 | 71, 85 |
| signed pulling (ppm) | -0.55 | -4.70 | -4.43 | +0.78 | +4.37 | +2.58 |

The change costs two rows that held before. The closed loop's phase at ff_cold now lies 1.62 degrees from the open loop's phi, against 0.99 before and the 1 degree of phi_agreement. A narrower MOS capacitor from qd into xsns brings it to 1.40 degrees at 56 um (overtone 20.1 dB at ff_cold) and 1.23 degrees at 48 um (8.9 dB), and 5 um footers to 1.45 degrees, so neither the capacitor nor the footers account for most of it. The C0 loop at ff devices, 27 C and wcs passives reads -3.2 dB, against -7.6 dB before: the wcs rhigh raises xdrv to 0.30 V there, which squeezes the follower and its cascode as the hot corner did before. With the level resistor in rppd it reads -5.7 dB, but pulling at ff, 85 C, 1.32 V then reads +7.6 ppm. Both rows are listed. A level that tracks the sink's gate voltage itself, rather than a resistor's corner, is the next step.

## C0 loop at fast devices with wcs passives

| failure | cause | fix |
|---|---|---|
| At ff devices with wcs resistors, capacitors and HBTs, 27 C and 1.32 V, the C0 loop read +0.38 dB at its 0 degree crossing near 190 MHz, and the core oscillated there from rest: the powerup bench read a line above 40 MHz of 524% of the 16 MHz line, against 0.32% at 1.2 V. The crossing with these passives had run at 1.2 V only, where the C0 loop read -3.22 dB. | The wcs rhigh level resistor raised xdrv's rest level to 0.333 V, while the fold node, which sits at the sink's gate voltage, was at 0.476 V. That left 0.043 V across the follower's cascode and 0.100 V across the follower. The xdrv side of the driver then lost gain above fs, while the xneut follower, which has no cascode, kept its own, so CN no longer cancelled C0 as sized. | A diode-connected nmos of the sink's length (xlevel_d, 30 um by 0.13 um) across the level resistor. It takes over part of the replica current as rep nears a threshold voltage, so xdrv's rest level follows the devices at the fast corners and not only the resistor's corner. |

### Trials

Each trial ran on a scratch copy of the project by `signoff sim` of the project's own benches, with both drawn blocks as their reduced extractions. The rest levels come from an operating point of the whole core with the crystal at rest. "ff, wcs" is ff devices with wcs resistors, capacitors and HBTs at 27 C.

| xlevel_d width | xdrv rest at tt, ff wcs 1.32 V (V) | cascode drain voltage at ff wcs 1.32 V (V) | C0 loop at ff wcs 1.32 V and 1.2 V (dB) |
|---|---|---|---|
| none (previous circuit) | 0.230, 0.333 | 0.043 | +0.38, -3.22 |
| 1 um | 0.230, 0.323 | 0.048 | |
| 3 um | 0.230, 0.306 | 0.058 | |
| 10 um | 0.227, 0.274 | 0.082 | -2.38, -5.46 |
| 30 um (kept) | 0.216, 0.234 | 0.118 | -3.84, -6.61 |
| 80 um | 0.197, 0.197 | 0.154 | -4.30, -7.02 |

The 80 um device gains 0.5 dB more at 1.32 V and moves the rest level at tt by 33 mV, so 30 um is kept. At ss devices the diode carries no current, and at tt it carries about 6% of the replica current.

With the kept diode the same scratch runs gave the second column. The first column is the previous circuit: its powerup figure from a scratch run, the others from its whole sign-off run and `make crossings`.

| run | previous circuit | kept circuit |
|---|---|---|
| powerup, line above 40 MHz at ff wcs 1.32 V | 524% | 0.42% |
| pulling at tt, ss_cold, ss_hot, ff_cold (ppm) | -0.55, -4.70, -4.43, +0.78 | -0.55, -4.70, -4.43, +0.80 |
| pulling at ff devices, 85 C, bcs passives, 1.32 and 1.08 V (ppm) | +4.37, +2.58 | +2.63, +2.23 |
| kloop k and t90 there | 3.15 and 2.68 ms, 2.54 and 3.43 ms | 3.89 and 2.75 ms, 2.66 and 3.40 ms |
| pulling_spread at tt (ppm) | 2.42 | 1.58 |
| overtone at ff_cold (dB) | 32.8 | 32.6 |

The C0 loop of the kept circuit at ff devices with wcs passives, over the supply and temperature range (c0_loop, scratch runs on the present comparator drawing, with its PMOS rail risers beside the runs; 1.2 V at 27 C and 1.32 V at 27 C are the crossings ff_wcs_rc and ff_wcs_high of `make crossings`):

| supply | -40 C | 27 C | 85 C |
|---|---|---|---|
| 1.08 V | -8.22 dB | -10.45 dB | -8.47 dB |
| 1.2 V | -7.77 dB | -6.59 dB | -6.14 dB |
| 1.32 V | -5.91 dB | -3.81 dB | -4.61 dB |

The loop stays under unity over the whole range, but at 1.32 V it misses the 6 dB margin of the C0 loop row; that row is listed at the crossing ff_wcs_high. The rest of the gain there comes with the supply, which adds about 2.8 dB from 1.2 to 1.32 V at 27 C.

In the whole `signoff run signoff/figxtal.toml` of the kept circuit, with both drawn blocks extracted, the pulling spread at tt is 1.58 ppm (-1.36 ppm at 1.08 V and -40 C to +0.23 ppm at 1.32 V and 85 C, where it read +1.05 ppm), so the row meets, and phi_agreement at ff_cold reads 1.64 degrees (1.62 before). `make crossings` gives -3.84 dB for the C0 loop and 0.42% above 40 MHz for powerup at the crossing ff_wcs_high, -6.61 dB and 0.43% at ff_wcs_rc, and k 4.96 at ff devices, 85 C, 1.08 V with typical passives (4.31 before).
