Design failures
===============

Each entry is a failure met while the blocks were designed or brought together, with its cause and the fix.
Entries whose fix is still open say so.

Input pair
----------

Tail out of saturation at ss_hot
   With pair devices of W/L 3.2 the tail had 76 mV above Vdsat at ss_hot with the inputs at 1.65 V. The pair's
   source node sat too low. W/L was raised to 3.6, which gives 103 mV and puts gm1 6 % above the planned
   159 µS.

PMOS load cascode at ss_hot
   At −150 mV the reference cascode of the PMOS loads had 87 mV of margin with the loads at W/L 33, because
   their source-gate voltage was smaller than the cascode needed. The loads went to W/L 25 (0.29 V overdrive),
   which gives 138 mV.

NMOS cross mirror at ss_hot
   The cross mirror had 109 mV of margin with its cascodes at unit width. Cascodes 1.5 times the unit width
   lift the mirror's drain node and give 127 mV.

Floating mirror nodes with enable low
   With the bias bus at its off rails the NMOS diode nodes floated to 2.3 to 2.9 V. Small PMOS clamps gated by
   vbn now hold them near one threshold. With the clamp well on vdd the body-to-drain voltage reached 3.6 V at
   ff_cold, so each clamp's well is tied to its own source.

Random current common to sqa and sqb
   The first sizing gave 0.47 µA sigma of DC current common to both outputs at tt. Copies enlarged up to the
   limit that the 60 MHz node poles allow brought it to 0.40 µA, far above the 0.13 µA that breaks
   Gm(63)/Gm(2) ≥ 28 (case S1 of the design review). The plan was revised: the mirrors now carry less
   current at more overdrive, IU is larger and the intercept is centred below zero by IC (entries below).

Mirror matching at the revised sizes
   The plan's first sizing (pair 104 µm², PMOS loads 18/1.9 µm in three fingers, NMOS mirror 14/4 µm at
   30 µA) gave 0.21 µA of common current and 2.5 mV of mirror offset over 30 samples, and plain mirrors at
   the edge of the 38 MHz pole budget gave 0.173 µA and 2.07 mV. A bleed of 10 µA from a long vbp-biased
   PMOS at each pair drain takes DC out of the mirrors, and its own error cancels in the common current:
   0.129 µA and 1.69 mV. Resistor degeneration of the cross mirror was left out, because rppd mismatch
   includes an absolute width and length term that needs hundreds of µm² to reach 0.1 %.

Cross mirror at the crossings
   With best-case resistors at 125 C the cross mirror's diode had 15.1 mV of margin (ss_hot_bcs) and
   23.6 mV (ff_hot_low), because its drain is set by a 10 µA unit through rppd while its Vdsat does not
   follow the resistor. A 116 µm bias resistor balances the diode against the cascode: 53.3 mV at the worst
   of eight corners. Open in part, see Crossings.

Tail of vbn units at ss_hot
   Six vbn units as the tail left 76 to 80 mV of margin at ss_hot, because the pair's 1.27 V of Vgs puts its
   source at 0.38 V and a vbn-density device needs 0.30 V there. The tail is now six copies of a local diode
   at half the vbn density, fed by one vbp unit, and keeps at least 140 mV.

Replica sink at ss_cold
   The sink of the replica that biases the cascoded copies had 116 mV of margin at ss_cold, because body
   effect raised the PMOS cascodes' source-gate voltage to 1.46 V with their wells at vdd. The cascodes and
   the replica cascode now sit in their own wells tied to their sources.

Cross-mirror cascode at ss_hot
   On its own bias the NMOS cross-mirror cascode had 93 mV on the low-current side at the 150 mV peak at
   ss_hot. It was made twice as wide and its bias resistor shortened from 112 to 108 µm.

Cross-mirror cascode below 100 mV at ss_hot
   The 116 µm bias resistor chosen for the crossings left the NMOS cross-mirror cascode 84.2 mV at the
   150 mV peak at ss_hot, a sign-off corner, on the low-current side. No row judged the pair's headroom, so
   it went unseen until the channel bench printed the pair's margin. The resistor is now 112 µm (106.3 mV at
   ss_hot, 22.7 mV at the ss_hot_bcs crossing), and the row margin_pair holds ss_hot and ss_cold.

Gain cell
---------

Output copies without headroom
   With vcn and vcp cascodes on the 1:2 output copies, those copies were 28 mV above Vdsat at the ±24 µA
   peak at tt, because the overdrive of the S diode at 29 µA is more than a vcn cascode leaves. The output
   cascodes were removed. The output resistance stays near 1.5 MΩ against the 10 kΩ load, at about 0.15 %
   of bow.

IY sink cascode at ss_cold
   The cascoded IY sink had 46 mV of margin at ss_cold, where the stack's gate falls to 0.71 V. The cascode
   was removed. IY now follows that node through the unit's output resistance and is 3 % high at tt, which
   lowers Gm by 3 %.

Pedestal sink at ss_hot
   With 0.2 V of degeneration the pedestal sink had 53 mV of margin, because its Vdsat is about 0.25 V at
   125 C. A wider sink (W/L 35) with 0.15 V of degeneration and a cascode near unit density mends it in the
   block bench.

Offset of the first sizing
   Loop devices at L = 2.4 µm, a 6/3 µm S diode and the 1.5·IY pedestal gave 4.9 mV sigma at the input, of
   which the S mirror took 3.3 mV and the loop 2.8 mV. Loop devices at L = 3.2 µm, a 7/3.5 µm S diode and a
   pedestal of 1.75·IY bring the core to 3.7 mV. The pedestal now differs from the plan's 1.5·IY.

Stacked loop device at ss_hot
   With a W/L 1.25 S diode under the larger pedestal, node S reached 1.34 V at the signal peak and left the
   stacked device of squarer B with 3 mV of margin. The S diode went to W/L 2.

Cross-path PMOS diode pole
   After the output current was cut, the cross-path diode pole fell to 56 MHz at ss_hot. L = 1.2 µm brings it
   to 89 MHz.

Pedestal cascode with the real bias bus
   In the whole channel at ss_hot the pedestal cascode had 59 mV of margin at the low end of the S current
   (37 mV before the bias block's resistors were trimmed), against 103 mV with the block bench's stand-in
   bias, because the margin is set by the S node level against vcn. The cascode gate now comes from its own
   replica (a vbp unit into one cascode finger over rppd), which holds the sink drains near 0.55 V.

Pedestal sink and cascode on the own bias
   With the new bias at a 0.45 V drain target the sink had 95 mV at ss_hot, and at 0.55 V the cascode had
   69 mV at code 0 with no input, where node S sits lowest. A bias resistor of 88 µm gives 126 mV at code 0
   and 138 mV on the sink at code 63.

Pedestal sink at the crossings
   With best-case resistors at 125 C the pedestal sinks keep 79.2 mV (ss_hot_bcs) and 82.3 mV
   (ff_hot_low). Both ends of the sink follow rppd and its Vdsat does not, and below node S the sink and
   its cascode share about 0.45 V at code 0. Open, see Crossings.

Random intercept of the first loop sizes
   At x = 2.1 the core's own chord intercept had 0.105 step sigma, set by the I2 copy against its diode, and
   nearly half of that was the kit's length mismatch, which is drawn once per instance. Every loop device is
   now two instances of one unit (12.2/3 µm), which also suits the common-centroid layout: 0.078 step.

Node sqa at ss_hot
   With a stand-in of the pair's real output devices, node sqa sat at 25.4 MHz at ss_hot. The loop unit went
   from L = 3.2 to 3 µm at the same W/L and the copy cascode from eight to four units: 30.1 MHz.

Disabled operating point at ss_cold
   In the first whole run of the revised channel the operating point with enable low needed ngspice's
   transient fallback at ss_cold. The core's mirror nodes (sqa, sqb, stack_mid, sum_a, sum_b, cross_a,
   cross_b and rep_gate) sat on diodes at zero current, held only by leakage, which at −40 C is too small
   for gmin stepping. A clamp on stack_mid alone was enough at ss_cold, and every one of these nodes now has
   a clamp, drawn as well.

Core offset at the revised currents
   The first-cut sizes gave 429 nA sigma of input-referred current at code 32. Pedestal sinks at L = 6 µm and
   the cross-path PMOS mirror at 6/1.5 µm bring it to 381 nA.

Bias and DAC
------------

Output pulsing the wrong way after enable
   With en rising through its 10 kΩ at code 63 and 50 mV of DC input, the whole channel first pulsed the
   wrong way, −7.1 µA about 0.29 µs after the edge at tt and −5.2, −7.6 and −8.1 µA at ss_hot, ss_cold and
   ff_cold (wake bench, schematic pair, drawn core), before settling within 1 % after 3.0 to 3.5 µs. The
   bias rails and the gain cell were up within 0.12 µs and the pair within 0.27 µs, while the DAC's unit
   gate vbu, which charges some 20 pF of unit gates from one 10 µA unit, took 1.5 µs to reach 90 % of its
   level. The pair's turn-on current, common to sqa and sqb, then acted on squarers that carried almost no
   IX, as an IX of the wrong sign. The gain cell now wakes in two steps: its pedestal bias on en, and its
   squarers and mirrors on enc, which the bias block raises once a replica of a DAC unit carries half its
   current. The excursion fell to 0.007, 0.006, 0.038 and 0.036 µA (0.06 to 0.31 % of the final output),
   and settling moved by 0.03 µs. Gating the whole cell on enc left 0.37 µA at tt, because the pedestal
   sinks were still unbiased when the mirrors woke, so the pedestal bias wakes first.

Dump node floating at code 63
   At code 63 every unit steers to the outputs, so the dump diode carried no current and the off shunt switches
   saw the whole 3.6 V from drain to gate at ff_cold. A spare unit on the dump node keeps it biased, and the
   worst switch voltage is now 2.97 V.

Unit drains high at ss_hot
   The first rppd values of the cascode gate generators put the unit drains at 0.52 V at tt and 0.57 V at
   ss_hot. Shorter resistors give 0.46 to 0.55 V over the corners.

Unit currents 3 % low
   The units carry 9.71 µA instead of 10 µA at tt. About 1 % is the 10 MΩ shunt of the reference source, the
   rest is channel-length modulation, because the diode at iref is not cascoded (0.88 V against 0.5 V at the
   units). A cascode would need vcn, which would close a loop that needs start-up. The error is common to
   every unit, so IX/IY does not move, and IU reads 0.6475 µA at tt (2.9 % low). Left as it is.

Output cascode at ss_hot
   With the vcout replica resistor at 180 µm the DAC's output cascode kept 129 mV at vdd − 1.6 V and about
   30 mV at vdd − 1.7 V, the lowest that the loop diode reaches at ss_cold. A 165 µm resistor gives 116 mV.

Nodes floating with enable low
   vbumid and vbpsnk in the bias block, the DAC's common cascode sources, the dump node, the IC gate and the
   internal node of every unit floated with enable low, and the channel's disabled operating point needed
   the transient fallback. Each now has a clamp, and the drivers became NOR gates of the code bit and enb,
   so with enable low every steering switch is on and ties the unit drains to the clamped cascode sources.
   In the pair every inner node (tail, loads, copies, cross mirror and its biases) has a clamp as well, and
   the whole channel's disabled operating point converges by gmin stepping at every corner.

Drawn gain cell
---------------

Metal2 between gate bars and strips
   The kit's MOS generator with full via coverage draws metal2 source and drain strips that end 0.15 µm
   from the merged metal2 gate bar (M2.b). Strips are drawn at 90 % coverage.

Lone via pads
   A via2 or via3 of 0.3 µm with no wire on one side is under the metal area rule (M3.d, M4.d). Vias that
   start or end a jog are 0.4 µm stacks.

Via over a multi-finger gate bar
   Above a source or drain strip a merged gate bar is only 0.2 µm tall, and a via there left a metal2 notch.
   Gate vias sit over the middle of a finger.

Enable clamps too short for two tracks
   At W = 1 µm a clamp's strips hold only one via, so its drain and source tracks crossed. The clamps of the
   core are 2 µm wide in both views.

Resistors without EXTBlock
   Magic writes rppd without the EXTBlock layer, and without it the extraction takes the body for plain
   poly. layout/extblock.py adds EXTBlock over every PolyRes shape of the written GDS.

Tap rings without a path to vss
   The tap rings around the pedestal sinks and the output mirrors of the first drawn gain cell had contacts
   but no metal to vss, so 30 NMOS had no working substrate tie within 20 µm (LU.b). The own rules script
   counted any contacted tap as a tie and read 0, and LVS cannot see it because the substrate is one net.
   Every ring is now strapped to vss, and layout/rules.py counts a tie only where its metal reaches the vss
   port, on nets that KLayout traces with diffusion split at every gate (14 N+ areas out of reach on the old
   cell, 0 now). The planted fault drop_tie_strap removes one strap and must be caught.

Wells on different nets 0.98 µm apart
   The copy cascodes' wells (copy_a, copy_b) sat 0.98 µm from the wells of the cross-path clamps (vdd),
   against NW.b1's 1.8 µm. The kit's deck passed them because it traces nets through whole Activ polygons, so
   a chain of transistors made the two wells one net. The wells are now 1.88 µm apart or more, and
   layout/rules.py measures NW.b1 with diffusion split at the gate.

Output mirrors and pedestal sinks off centre
   The sum diodes sat 4.72 µm apart, the cross copies 14.16 µm, each copy 2.4 to 4.7 µm off its diode, the
   pedestal sinks 8.86 µm, and the resistor strips were not in the order the script's comment gave. Every
   matched set is now common-centroid and declared in layout/matching/seigm_core.toml, where rules.py
   measures 0.0000 µm for each. Groups of odd count cannot share a centre in two rows, so the pedestal sinks
   went from 7 to 14 fingers and the replica from 2 to 4, the sum diodes and cross copies to two fingers, and
   the direct copies to four, each at the same total width.

Unequal wiring of the two squarers
   The copy_a and copy_b riser banks were in different orders, so copy_a coupled 37.7 fF to stack_gate and
   copy_b 25.3 fF, and the pedestal sources carried 87 and 107 fF. The wiring of the two squarers and the two
   sinks is now mirror-symmetric, with vdd between the A and B risers, and the core bench prints every pair
   (cap_match 3.4 % at the worst, sum_a and sum_b to stack_gate). The first symmetric cut ran A and B risers
   side by side, which coupled 45.7 fF from sum_a to sum_b and took pole_sum to 23.9 MHz and the bandwidth
   to 12.67 MHz; sum joins in metal5 and 0.2 µm lines brought them back to 25.2 and 13.3 MHz.

Box with no devices in it
   44 % of the 25,892 µm² box held no device, most of it one 7,100 µm² block beside the loop array. The
   resistors now run along x below the pedestal sinks, and the cell is 17,728 µm².

No dummies around the loop array
   The 4 × 4 loop array has no ring of dummy units, and none was added. Each unit sits alone in its own
   well and guard ring, so every gate sees the same surroundings within 3 µm, and every loop device of A and
   B lies on the array's outer ring, so an edge effect is common to both squarers. A ring would cost about
   2,900 µm².

Drawn input pair
----------------

Diode node pole below its budget
   With the pair drawn, the pole of the PMOS diode nodes da and db fell from 38.2 to 37.0 MHz at ss_hot
   against the 38 MHz stretch row. The 20 fF wire load of the schematic was low: da carries about 14 fF of
   its own wiring, and Magic's extraction counts each gate's whole area against its well. Moving risers
   would save about 2 fF. The bandwidth row holds, and the stretch row is listed as pending.

Clamps with metal2 strips
   The generator's metal2 strips of a 1 µm clamp end 0.145 µm from its gate bar (M2.b). The pair's clamps
   keep their strips on metal1, each with a via stack of its own.

Drawn DAC
---------

Gate bars joined on single fingers
   The core's conn_gates setting, copied onto single-finger devices, stretched the gate bar over the strip
   centres and gave 330 M2.b errors. Only devices with several fingers join their gates.

Tap ends and well enclosure
   Magic draws an n-tap's end contacts 0.02 µm from its ends (Cnt.c). Carrying the diffusion 0.2 µm further
   then broke NW.e1, so the taps were also shortened.

DAC bench on the drawn DAC
   The DAC bench read its devices by schematic name, which the extraction renumbers, so its runs were voided
   once signoff/seigm.toml simulated the drawn DAC, and the model bench, which composes the same deck itself,
   stopped at the probe of a unit's inner node. The bench now writes device listings and measure.stress takes
   the margin of the DAC's devices drawn longer than the rated lengths, which leaves out its switches and
   logic, and the model bench writes probes into a flat cell as signoff does (xunita5_0.mid becomes
   xunita5_0_mid). The margin now covers the DAC's own devices; the bias block's are the bias bench's.

Drawn bias
----------

Resistor bodies under the KLU solver
   With the bias drawn, the gmcode transient stopped at ss_cold with "timestep too small" at node iref. The
   extraction leaves each rppd body a node that only capacitors hold, and tracks drawn over the bodies
   coupled those nodes to other nets; the default solver ran the same netlist in six times the time. No metal
   crosses a resistor body now. The nodes remain, and a pending row records it.

Split references
   The bias block's references are two fingers each, so that the layout can interdigitate them, while the
   units they feed in the other blocks are single fingers. The split leaves about 0.4 % (NMOS) and 1 % (PMOS)
   of systematic ratio error, common to every unit of a kind.

Benches and measurement
-----------------------

Disabled operating point lost by KLU
   With all four blocks drawn, the operating point with enable low needed ngspice's transient fallback at
   ss_cold and ff_cold (row off_op), although each drawn block alone, and the schematics, converged by gmin
   stepping. KLU reported singular matrices at nodes of the vcp resistor chain and inside PSP devices; the
   default solver converged on the same netlist. The channel bench now switches to the default solver for
   its operating points after the transient.

Set-up on a system Python
   ``make test`` installed its Python packages with pip into whatever python3 came first on PATH, which on a
   fresh Debian machine refuses pip installs (PEP 668). make now builds a virtual environment under
   build/venv, puts it first on PATH for every step, signoff's post scripts included, and .ci/run installs
   python3-venv where it is missing. Checked by running ``make`` and .ci/run in a clean clone with Debian's
   own python3 first on PATH.

Main target before any layout
   ``make``, the README's first command, ran the channel bench before any GDS existed and stopped at "there is
   no file build/gds/seigm_core.gds". The main target now builds the environment, the generated netlist and
   every drawn cell first, and .ci/run runs ``make`` in its clean clone before ``make test``.

Device names in the extracted core
   The core bench read each device by its schematic name, which the extraction renumbers, so it stopped on
   the drawn core. It now writes ngspice's device listings and takes its margins and off-state voltages
   from them, as the channel bench does. Margins skip devices with abs(Vgs) under 0.3 V, so dummies and
   open switches do not count.

Off-state figure at the solver's resolution
   The first off-state figure read 8.6 nV over the supply at ff_cold, at a NOR gate's PMOS. A converged
   operating point holds a node only to about reltol times the supply, so the figure is rounded to 0.1 mV.

Device names cut to 21 characters
   ngspice's device listing cuts instance names to 21 characters, so the DAC units' source and cascode
   shared one name and the first stress scan kept 209 of the channel's devices. The scan now keeps every
   device in a list.

Logic devices in the stress figures
   The first stress figures were all 3.3 V, set by the DAC's gate drivers and the bias block's enable
   switches. Those devices swing rail to rail by design, so the figures now leave out every device drawn at
   the rated lengths, and the datasheet lists the rail-to-rail ones among the devices that see the whole
   supply.

Vectors lost between analyses
   A vector assigned after one analysis belongs to that analysis's plot and vanishes with it, so the common
   mode bench lost its Gm and gmcode's table clashed with the loop variable in the constants plot. Values kept
   across analyses now live in vectors made in the constants plot before the first analysis.

Operating points slow at the cold corners
   A DC solve per code needed gmin stepping at every code change, because the DAC's drivers flip rail to rail,
   and took about 10 s a code at ss_cold. A DC sweep of the code through behavioural bit sources was no
   better: floor() of a node sitting on an integer made the bits chatter. gmcode now steps the code pins and
   the input in a transient, with 10 ns edges, and reads each settled level. It gives the same figures as the
   DC solve to five digits at tt.

Transient stopped at code edges
   With reltol 1e-4 the transients that step the code stopped with "timestep too small", naming node iref, a
   few nanoseconds after a code edge. The cause was not isolated. reltol 3e-5 with abstol 1e-13 runs through
   at every corner, and the KLU solver keeps the run time near 80 s.

Common-mode rejection read with the natural logarithm
   ngspice's log() is the natural logarithm, so the first CMRR figures were 2.3 times too large in dB (159 to
   256 dB). The bench now takes 20·log10.

Datasheet tables on a run with every cell drawn
   Once every listed cell had a layout, signoff's values.csv named each row's netlist "configured" instead of
   "layout" or "schematic", and doc/characteristics.py stopped at the first row. It now reads what each run
   simulated from that run's cell listing, as it did for schematic rows. It also named a block bench's two
   cells in an order that changed from one call to the next, because it kept them in a set, so two calls on
   the same run wrote different tables. The cells now follow the configuration's order. The drawn cells'
   areas are in the reports of the leaves' own configurations, not in that of signoff/seigm.toml, and
   doc/drawn.py reads them there.

Model
-----

Model 1.4 % low at codes 8 and 63
   The first model read gm1 from the pair bench and KT from the core bench, both biased by ideal 10 µA unit
   stand-ins, while the DAC bench ran with the bias block, whose units are 2.9 % low at tt. IX followed the
   real bias and IY and the tail did not, so the model's Gm came out 1.4 % under the transistors' at codes 8
   and 63 (2.57 % at code 32 at tt). The pair and core benches now take their bias nets from the bias block.

Model without the bow
   With KT and I0 through codes 8 and 63, the model missed code 32 by the squarers' bow, 1.2 % at tt and
   1.7 % at ss_hot, and its linearity over 64 codes showed only the DAC's. The model now carries a bow term,
   a parabola in IX that is zero at codes 8 and 63 and meets the core bench's gain at code 32. The largest
   error at codes 8, 32 and 63 fell to 0.14 to 0.21 % over the four corners (model bench, signoff sim).

Figures cut by ngspice's notes
   The first whole run lost the model at ff_cold: the DAC bench's "Note: Starting dynamic gmin stepping",
   written unbuffered to stderr, landed inside the line that printed icb_ua, and the parameter script
   rightly refused the garbled number. The model bench now keeps ngspice's stdout and stderr in separate
   files, reads figures from stdout alone, and checks both for errors.

Core bench driven at stale input levels
   The core bench set its input currents from a table of gm1 by corner that still held the first cut's
   values, 110 µS at ss_cold and 127 µS at ff_cold against 128 and 137 µS now. Its compression and THD at
   the 150 mV level were taken 14 % and 7 % low in current at those corners. The table now holds the pair
   bench's present gm1.

Model THD at 150 mV over the stretch row
   In the whole run of 2ec541f the model puts THD at 150 mV peak at −43.3 dB at ff_cold and −43.7 dB at
   ss_cold, against the stretch row's −46 dB; at 100 mV it gives −50.4 dB at ff_cold, where the extracted
   channel gives −50.7 dB. The pair's compression dominates: 1.83 % of its chord at 150 mV at ff_cold
   against the core's 0.56 % (the model bench's pair and core runs). Meeting −46 dB needs about a quarter
   more overdrive in the pair, which lowers gm1 by as much and puts Gm(63) at ss_hot below 162.5 µS unless
   IY falls with it. The row is a stretch row and was left unmet at that commit. The attempt below meets it.

THD at 150 mV, attempt 1: source degeneration of the pair
   The pair's single 60 µA tail was split into one 30 µA tail a side, with a 7.2 kΩ rppd strip between the
   two sources, so that the resistor carries no DC current and the operating point stays where it was. The
   input devices went from W/L 2.46 (200 µm²) to W/L 16 (144 µm²), which puts gm·R/2 near 0.74 and gm1 back
   at 119 µS at tt. Resistor lengths of 21.8, 32.8, 20.6, 30.5 and 28 µm were run on the pair bench at
   ff_cold, tt and ss_hot before 28 µm was kept. The pair's compression at 150 mV fell from 1.83 % to
   0.85 % at ff_cold (pair bench). The whole run of the branch with the schematic pair (``signoff run
   signoff/seigm.toml`` on 968afe5) met every row that was met before: thd_model −48.0 dB at ff_cold
   (−43.3 before), THD at 100 mV −57.0 and −55.7 dB at codes 16 and 63 (−51.5 and −50.7), Gm(63) 215.2 to
   275.3 µS (200.3 to 278.9), bandwidth 13.10 MHz (13.46), offset −8.4 to 9.3 mV (−10.6 to 9.0), margin_pair
   108.1 mV (106.3), CMRR 76.4 dB (79.7), pole_da 38.09 MHz against its 38 MHz stretch row. The tails'
   mismatch now reaches the output divided by 1 + gm·R/2, and their units are 240 µm² each for it. One
   attempt was enough, and the pair was drawn at these sizes.
