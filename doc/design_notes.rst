Design notes
============

Each design failure met while the blocks were built, with its cause and fix,
and each attempt at a limit that is still missed. The figures of the first
sections are from the schematic. The OTA and bias figures are from the loop
bench and block simulations at tt while those blocks were built, and the later
sections name their runs.

OTA and bias
------------

Bias current 40 % low
   The first bias block gave 7.3 µA where 12 µA was wanted. Its 1:6 pfet
   mirror used a 2 µm diode against a 12 µm output, and the kit's threshold
   depends on width, so the ratio was far from 6. The output is now six copies
   of the diode device, and the reference resistor was shortened to seven units.

Loaded open-loop gain of 64 to 67 dB
   With the planned 64/1.6 µm lvt pair, the first stage's gain was limited by
   the pair's output conductance (DIBL), and the 20 kΩ of Rf and the ladder set
   the second stage's load. The pair is now 128/3.2 µm. Lengthening the sink
   from 1 to 2 µm did not lower its output conductance (about 20 µS in both).

Phase margin lost to the longer pair
   The larger pair added capacitance on the summing node, and the margin at
   code 1023 fell from 64.7° to 57.3°. The nulling resistor was raised from
   about 1.9 kΩ to 4.5 kΩ, which gave 68.5°.

Systematic offset of about 2 mV
   A 32/3 µm mirror load sat 0.2 V above the output pfet in source-gate
   voltage. With an 80/1.2 µm mirror the two match, and the input difference
   is below 0.4 mV at codes 0, 512 and 1023.

Open-loop gain read from the wrong ratio
   The loop bench first took the gain as the OTA output over its input
   difference under voltage injection, which read 76 to 78 dB and is not the
   gain under the real load. The gain is now the loop gain over the feedback
   factor of 0.5.

Open-loop gain below 70 dB at the ends of the swing
   The OTA is meant to keep 70 dB of loaded open-loop gain from 0.4 to 1.4 V
   out. In ``signoff run signoff/dac.toml`` (loop bench, nominal devices) it
   kept 70.5 to 73.2 dB at tt and 72.0 to 74.5 dB at ff_cold, but fell to
   68.4 dB at code 1023 at ss_hot, 68.8 dB at ss_cold and sf_cold, and
   69.7 to 69.8 dB at code 0 at ss_hot and sf_cold. No row is missed, and
   the end-point INL over all corners and seeds stays within +0.664 LSB. The
   second stage's share of the loss has not been separated from the first
   stage's yet. The output pfet (L = 0.5 µm) and the sink set the second
   stage's gain and are the first devices to revisit when the corners are
   closed.

Whole DAC
---------

One code read 64 LSB high in the function bench
   The first function run at tt gave one wrong update (code 779 read 64 LSB
   high). Flip-flop t6 (sky130_fd_sc_hd__dfstp_1) let its D through while the
   clock was low when D changed 20 ns after the falling edge. The same flop
   alone held its state. The kit's cell netlists carry no parasitic capacitance
   on the storage nodes, and trapezoidal integration rang on them until the
   closed latch flipped. The function and startup decks now set
   ``.option method=gear``, and the function bench then reads every code
   right.

Load below 10 pF at the low capacitance corner
   The benches loaded out with a 70 by 70 µm MIM capacitor, 9.84 pF at
   nominal, 8.74 pF at low capacitance (ff_cold) and 11.0 pF at high, so the
   ff_cold rows, the worst phase margin among them, ran with 13 % less than
   the specification's 10 pF. The load is now 75.5 by 75.5 µm, 10.2 pF at low
   capacitance, 11.4 pF nominal and 12.8 pF at high (ngspice ac at 1 MHz with
   the kit's capacitance corners), in the step, loop, startup, function and
   noise benches and the model's loop step.

Layout of the ladder
--------------------

Pull-up 6.5 % weaker than the pull-down after folding
   The output pfet of the leg driver had 30 fingers of 1.1 µm, which do not
   fit the driver's 6 µm column under the array. Redrawn as six fingers of
   5.5 µm with the same 33 µm, it pulled up with 421.5 Ω against 395.7 Ω
   pulling down at tt (ngspice at the leg's working point, schematic with
   the drawn diffusion). Narrow fingers carry more current per micrometre in
   this kit, so the wide fingers lost that gain. The pfet is now six fingers of
   5.85 µm (35.1 µm), which gives 397.1 Ω up and 397.3 Ω down at tt.

Output shorted to vref in the wider driver
   The longer pfet fingers brought their drain straps into the vref rail,
   and LVS of the driver reported out and vref shorted. The cell was raised
   from 13.50 to 13.85 µm, and LVS then matched its schematic.

Stale layout after a failed script
   Batch Magic stops at its prompt when a Tcl command fails, and the last
   run's GDS would still satisfy the Makefile. layout/ladder.tcl deletes the
   old ladder.gds first and exits with a nonzero status on any error.

Layout not drawn in an empty environment
   ``.ci/run`` with an empty environment stopped at ``make layout``: the
   kit's magicrc finds its technology file through PDK_ROOT, and without it
   in the environment Magic looked under the home folder and drew nothing.
   The Makefile's default of /opt/pdk was not exported. It now exports
   PDK_ROOT, and .ci/run sets FLOW_HOME to the installed flow scripts when it
   is unset.

Every code of the linearity sweep fell back to gmin stepping
   On the extracted ladder the first linearity run at tt took about 5 s a
   code, about 1.5 hours a sweep, and every code needed dynamic gmin
   stepping. signoff runs ngspice in HSPICE compatibility mode, and in that
   mode each point of a DC sweep takes as many Newton iterations as a fresh
   operating point (6 a point against 2 for two nfets and two resistors).
   The OTA with its bias needs about 250 from nothing, above the sweep's
   limit of 50. The schematic ladder did the same, but its points were cheap.
   Removing the extraction's very large resistors (up to 2.3 TΩ inside the
   drivers' rail pieces) changed nothing, and neither did KLU, pivrel,
   gmin, itl2 up to 1000 or noopiter alone. Three attempts followed:

   1. Nodesets at tt values on the bias and OTA nodes and on s and vcm, with
      KLU: 74 s a sweep at tt with no gmin step, but at ss_hot one mismatch
      sample still stepped at 415 codes.
   2. The sweep in blocks of 64 codes, each block's nodesets moved by
      alterparam and reset to the operating point of its first code: the
      codes above 960 of that sample still failed, even with v(out) and the
      compensation node added.
   3. One operating point a code (alter and op in a loop) from the fixed
      nodesets: 15 iterations a code and no gmin step at those codes, 2.4
      minutes a sweep at tt. In the first CI run on a clean clone every
      code at ss_cold still stepped, about 17 minutes a sweep, and the run
      was stopped.

   The linearity deck now runs one operating point a code, with nodesets on
   those nodes and on out that follow the solution every 32 codes
   (alterparam and reset, which keep the sample's mismatch), KLU and
   reltol = 1e-4. A sweep then takes about 2.1 to 2.4 minutes at ss_cold,
   ss_hot and tt with at most one gmin step (the first code). On the ss_hot
   sample above its DNL agrees with the gmin-stepped DC sweep within
   0.0001 LSB, and its outputs within 11 µV.

Function bench read one code 64 LSB high on the extracted ladder
   At tt the dfstp_1 flip-flop of t5 followed its data input 20 ns after the
   falling clock edge, and code 455 read 63.8 LSB high. The run with the
   schematic ladder, and the same run with the extracted ladder once the
   tolerance was tightened, read every code right, so the failure is
   numerical, as in the note on the whole DAC. The kit's cell netlists carry
   no junction areas, so a storage node holds less charge than ngspice's
   default charge tolerance of 10 fC. Both ``.options reltol=1e-4`` (12
   minutes at tt) and ``chgtol=1e-16`` (about twice as long) gave 0 codes
   wrong. The function deck sets the first, and the four other corners of
   the lock then read every code right (``signoff sim`` on the extracted
   ladder, worst 0.251 LSB at ff_cold).
   The deck now sets reltol = 3e-4 (see the note on the function bench's
   run time below).

Pull-up and pull-down matched at tt only
   ``make drivers`` gave a ratio of pull-up to pull-down resistance of 1.00
   at tt, 1.55 at ss_cold, 0.70 at ss_hot, 1.19 at ff_cold and 2.79 at
   sf_cold, where the pull-up reached 911 Ω. The output pfet was a
   standard-threshold device with only 1.0 V of gate drive, so its
   threshold's spread over process and temperature dominated. It is now a
   low-threshold pfet (sky130_fd_pr__pfet_01v8_lvt) at its least length,
   L = 0.35 µm, drawn as four fingers of 5.85 µm (23.4 µm) in the same
   column, and ``make drivers`` gives 403.7 Ω up against 397.3 Ω down at tt.
   The ratio is 1.02 at tt, 1.04 at ss_cold, 0.96 at ss_hot, 1.07 at ff_cold
   and 1.57 at sf_cold (511 Ω against 326 Ω). sf is the corner that slows the
   pfet and speeds the nfet, so no sizing holds the two sides together
   there. Its 185 Ω of difference is 0.12 % of a 2R leg. The largest DNL
   magnitude of the extracted ladder with nominal devices at sf_cold fell
   from 0.189 to 0.161 LSB (``signoff sim signoff/ladder.toml linearity``).
   The ratio at sf_cold stays listed in signoff/pending.

Third matching attempt, poly ballast
   Every device of the driver was made nine times wider (the low-threshold
   pull-up 210.6 µm, the pull-down 54 µm, the pre-driver 36 and 9 µm) behind
   about 345 Ω of res_high_po (W = 2.85 µm, L = 1.9 µm) in series with the
   output, so that the ballast, which no process corner skews, holds most of
   the 400 Ω. The ratio came to 0.967 to 1.051 at the five corners, fs_hot
   and sf_hot (driver bench), and the difference at sf_cold fell from 185 to
   20 Ω. DNL and INL at the five corners with nominal devices stayed within
   0.03 LSB of the drawn driver, and the full-scale step at ss_hot settled in
   671.2 ns. It was not taken. At that time the pull-up's gate sat at vref
   when off, and the nine times wider pull-ups leaked 139 nA each at tt, so
   the 22 drew 3.06 µA in power-down, and 52 µA each at fs_hot, which bowed
   the INL there to −4.27 LSB through the reference's 10 Ω. The line's load
   grew from about 5 to 50 fF and the cell from 13.85 to about 47 µm in
   height. A helper nfet beside the pull-up, its gate on the driver's VDD
   input, was screened first. Its gate drive, VDD − vref, spans 0.62 to
   0.98 V over the supply range, and the ratio went to 0.64 at tt, 0.34 at
   ff_cold and 1.45 at sf_cold. These were the three attempts at the ratio.

What the ratio at sf_cold costs
   The pull-up was scaled in an experiment deck outside the project until
   the ratio was 1.00 at the corner, and the extracted ladder was run with
   nominal devices both ways (the inl_bow bench and decks outside the
   project, before the pull-up's gate moved to VDD). At sf_cold the mismatch
   costs 0.013 LSB of DNL, 0.012 LSB of INL and 0.034 % of gain: DNL
   −0.159/+0.067 against −0.146/+0.067 LSB matched, INL −0.083/+0.220
   against −0.072/+0.217 LSB, gain error −0.333 against −0.299 %. A nodal
   calculation by hand agrees: about 400 Ω of driver resistance in the
   binary legs gives −0.10 LSB of DNL and ±0.095 LSB of INL, and 511 and
   326 Ω in place of 400 and 400 Ω change that by less than 0.01 LSB. At
   fs_hot, where the ratio is 0.73, matching the pull-up moved the INL from
   −0.341 to −0.248 LSB, but most of that came from the narrower pull-up
   leaking 24 % less. With the leakage removed, the ratio changed the INL by
   less than 0.01 LSB.

Operating points of the linearity sweep slowed by the low-threshold pfet
   With the low-threshold driver pfets in the extracted ladder, KLU's Newton
   iterations took about 240 iterations a code (4840 for 20 codes, against
   276 with the standard pfet), and some codes fell back to gmin stepping.
   Sparse 1.3 took 209 iterations for the same 20 codes, about 4 minutes a
   sweep. Neither itl1 = 500, pivrel, pivtol nor gmin helped KLU, and every
   node of the extraction has a resistive path to a port. 10 TΩ from every
   node to ground (``.options rshunt=1e13``, 0.1 pA at 1 V against leg
   currents of microamperes) brought KLU back to 209 iterations and about
   1.8 minutes a sweep at tt and sf_cold. The transient benches were not
   slowed (the function bench took 577 s at tt), so only the linearity deck
   sets it.

Gradient across the array
   The units of each 2R leg sit at positions q and 69 − q of the row of 70,
   so each leg's centroid is at the centre of the array, and so are Rf's.
   The divider's sides are at −3 µm (upper, 7 units) and +7 µm (lower, 3
   units). The six single units of the binary section are at ±3, ±9 and
   ±15 µm. A hand-written nodal calculation of the ideal network (drivers
   and amplifier ideal, no simulation) with a linear sheet-resistance
   gradient of 1 % per mm along the row gives −0.0009 LSB at every segment
   boundary, from the binary section's single units alone, and an end-point
   INL within ±0.001 LSB. The same gradient with each leg's two units side by
   side would give up to 0.040 LSB at the worst boundary (code 832) and
   0.077 LSB of INL. The gradient moves vcm by about 0.05 mV.

Wire resistance of the drawn ladder
   The extraction of ``signoff run signoff/ladder.toml --only drc,lvs,pex``
   puts 110 to 135 Ω of wiring in series with each segment leg (a spread of
   26 Ω on 159 kΩ, 0.01 LSB at a segment boundary), 74 to 84 Ω with each
   binary leg, 12 to 13 Ω between the vref port and each driver, 22 to 23 Ω
   between the vss port and each driver, and about 0.8 Ω along the s bus.
   About 20 Ω of each pad is its poly contact, the same on every unit, which
   the model's head resistance may already hold. Being common to every
   unit, it moves the gain and not the DNL.

Model
-----

Parameter file refused by the model
   The first dac_model.sv expected 25 parameters where the file has 26
   (v_zero, 15 segment and 6 bit weights, two slews and two time constants),
   so every real parameter file stopped the simulation. It now counts 26 and
   refuses a name that is repeated or misspelt.

Weights taken from every line low were 0.56 LSB off at code 1023
   The legs' current droops VREF through its 10 Ω source, so one line's step
   depends on the others, and the weights measured from every line low
   summed to a transfer bowed by about 0.9 LSB (ladder_bow_lsb at tt). Each
   weight is now the mean of its step from every line low and from every
   line high, and the model then agrees with the whole DAC within 0.12 LSB at
   tt, the worst update at code 1023.

Rising time constant of 84 ns at ss_hot
   The tail fit read the error from 4 mV down to 0.25 mV, and at ss_hot that
   window held the ringing after the overshoot. It now reads 2 mV to 0.2 mV,
   which gives 52 ns rising and 30 ns falling at ss_hot.

Model bench's ladder operating points stepped gmin
   With the low-threshold driver pfets every operating point of the ladder
   deck needed gmin stepping (71 s for the 46 points). ``rshunt=1e13``, as in
   the linearity deck, brings it to 7 s and moves no current by more than
   4 pA.

Model's harmonics from the wrong mechanism
   The model once took rising and falling time constants from the tails of
   full-scale steps, which end at 1.4 V and 0.4 V. Its largest spur was then
   the second harmonic (−56.4 dBc at ss_hot), where the transistors' was the
   third, from slewing in the OTA's first stage. Since Cf was placed across Rf,
   each update of a 100 kHz sine is close to a first-order step of 60 to
   110 ns, and its harmonics come from differences of about a nanosecond
   between steps. The area of a step over its swing, which is the time
   constant of a first-order step, showed these differences at every corner:
   rising steps 0.7 to 1.8 ns slower than falling ones, a time constant that
   changes by 0.4 to 1.5 ns across the swing, an excess that grows with the
   square of the step (0.8 ns at tt and 1.9 ns at ss_hot for 0.31 V, the
   sine's largest step), and bit b5 arriving 1.2 to 2.3 ns after the segment lines.
   Each segment line also carries up to 0.5 ns of its own, and a table of five
   levels taken from five lines turned that into false curvature, which put
   the model's third harmonic at ff_cold more than 3 dB from the transistors'.

   The model now moves toward its target at slew · tanh(error / (slew · tau)),
   solved exactly for each nanosecond. tau is a quadratic in the output's
   level for each direction, the bits reach the output bit_delay_ns after the
   segment lines, and the settled output sags an eighth of ladder_bow_lsb below
   the chord at midscale. ``model/loop_steps.sp`` steps every segment line
   alone in both directions, then five segments each way about midscale and
   b5 each way. The quadratic is fitted over all fifteen lines. The slew is
   fitted on the five-segment step against the single steps of its own five
   lines, and the bits' delay on b5's step against the two lines about it, so
   that the lines' own delays cancel.

   The sine bench compares the model with dac_core on the same 512 updates.
   Its ideal codes alone put the third harmonic at −87.8 dBc and a spur at
   −74.3 dBc. With the OTA of commit 8fe5b34 (Cf of 5 pF, Cc of 3 pF, no
   degeneration), on which the fits were made, the model's SFDR, second and
   third harmonics were within 3 dB of the transistors' at four corners, and
   its third harmonic 3.08 dB off at ff_cold, where both sit at the codes'
   floor. With the OTA as built, ``make sine`` (run of 26 December 2026 on a
   clean clone of commit fba6591) gives:

   .. list-table::
      :header-rows: 1

      * - corner
        - SFDR, transistors / model (dBc)
        - h2, transistors / model (dBc)
        - h3, transistors / model (dBc)
      * - tt
        - 70.4 / 71.4
        - −70.4 / −71.4
        - −87.3 / −90.7
      * - ss_cold
        - 69.8 / 69.0
        - −69.8 / −69.0
        - −80.2 / −83.9
      * - ss_hot
        - 74.7 / 72.9
        - −75.6 / −72.9
        - −78.7 / −82.3
      * - ff_cold
        - 71.7 / 70.7
        - −71.7 / −70.7
        - −91.0 / −98.3
      * - sf_cold
        - 67.8 / 69.1
        - −67.8 / −69.1
        - −82.8 / −86.1

   SFDR and the second harmonic agree within 2.7 dB at every corner. The
   model's third harmonic is 3.3 to 3.7 dB low at four corners and 7.3 dB low
   at ff_cold, where both lie below the codes' floor. This is listed in
   signoff/pending. With the OTA as built the five-segment step's area equals
   the mean of its lines' single steps within 0.2 ns at every corner, so the
   first stage no longer slews, and the fitted slews (0 to 73 V/µs) are set
   by that small difference.

   The model bench at tt took 86 s on commit 8fe5b34 against 49 s on commit
   4a0ed88 (``signoff sim signoff/dac.toml model --corner tt -j 1``): 38 s
   for the step deck against 10 s for the full-scale step, and 21 s against
   12 s for the model's sine. The deck's steps of up to 5 ns at reltol 1e-4
   moved every step's area by 0.04 to 0.07 ns against 2 ns at 1e-5, alike to
   0.03 ns, and the model's harmonics by 0.4 dB at most (ff_cold).

Model's third harmonic below the transistors'
   The transistor record less the model's, at ss_hot, holds its third
   harmonic at −85.7 dBc, and the model is within 3 dB only if it falls below
   about −89 dBc. A second attempt fitted that difference, update by update,
   against candidate terms on the same record (a Python fit outside the
   project): a delay for each bit, a common bit delay, a delay for each
   segment line, a static cubic of the settled output (the OTA's gain over
   the swing, which puts the settled record's third harmonic at −93.6 dBc
   against the model's −127 dBc), the step's cube and products of step and
   level. None brought the difference's third harmonic below −87.6 dBc, and
   the static cubic added to the model moved it to −83.5 dBc. Only a delay
   for each segment line and direction, 30 terms fitted on the sine itself,
   reached −90.7 dBc, but those delays differed between directions by up to
   1.1 ns where the block simulations give the same delay both ways within
   0.02 ns, so they fit the record's noise rather than the circuit. The
   cause of the remaining −86 dBc (about 25 µV) is not found.

Bits-swapped fault stopped the model bench
   The new step deck first drove dac_core, as the comparison does. The
   planted fault exchanges bits 4 and 5 at the ladder's instance inside
   dac_core, so it reached the step deck too, and the fits of the model's own
   parameters ran on the slipped ladder. In the first CI run with the new
   model (commit 1f3d49b) the fault's reruns stopped in the model bench
   instead of failing model_agreement. The step deck now drives the ladder,
   the OTA and the bias itself, with dac_core's 100 fF estimate of the output
   wire, so the patch reaches only the comparison. In the CI run of commit
   fba6591 the fault failed model_agreement at the five corners
   (15.98 to 16.02 LSB against 0.060 to 0.116 LSB without it).

Sine purity
-----------

The stretch row asks 66 dBc of SFDR for a 100 kHz full-scale sine at 1 MS/s.
With the first OTA the transistors reached 65.0 dBc at tt and 55.8 to 59.4 dBc
at the slow corners, set by the third harmonic (runs outside the project on
the schematic ladder, 512 updates holding 51 cycles). Each update of such a
sine moves out by up to π·f·Vpp·T = 0.314 V. Before the feedback capacitor,
the summing node first took about half of that step, and stage 1 slewed at
I_tail/Cc for part of most updates, so each step's error grew with the square
of the step. The exploratory figures below are from runs on the schematic
ladder with the lines driven directly and a record of 128 updates holding 13
cycles (16 points an update, spurs to 500 kHz), made while the OTA was sized,
with scripts that are not part of the project. In that short record the code
quantization alone puts a spur at −71 dBc.

Three bounds
   A feedback capacitor Cf across Rf makes each update a first-order step of
   τ ≈ Rf·Cf, linear in its height, whose largest rate is 0.314 V/τ. Three
   bounds keep it there at ss_hot and ss_cold.

   1. The pair supplies Cc times that rate to the Miller capacitor, so its
      share of the tail current, which is also the summing node's share of
      the pair's linear range V_lin = I_tail/gm, is about
      Cc·(0.314 V/τ)/I_tail. A swing of at most a third of V_lin asks
      I_tail/Cc ≥ 3 × 0.314 V/τ.
   2. The output follows only if stage 1 (I_tail/Cc) and the sink, less the
      current from Rf, into the load, Cc and Cf, both exceed 0.314 V/τ.
   3. The full-scale step settles to 0.5 LSB in about 7.6 τ after its first,
      nonlinear part, so 800 ns caps τ near 90 ns at ss_hot, where Rf and Cf
      are both at their high corner.

   With the first OTA, I_tail/Cc was 5.0 V/µs at ss_hot (16.4 µA into
   3.3 pF), so bound 1 held only for τ above about 190 ns, which bound 3
   forbids. More tail current raises gm and the loop's unity gain with it,
   and so does a smaller Cc, so either needs degeneration to hold the phase
   margin. Degeneration adds I_tail·R_degen to the pair's linear range.

Feedback capacitor alone
   Cf of 2, 4 and 6 pF with the first OTA cut the summing node's swing at
   ss_hot from 133 mV to 85, 63 and 50 mV against a linear range of 98 mV,
   and the third harmonic fell from −56 dBc to −64, −72 and −80 dBc, with
   margins above 85°. The swing stayed above half the linear range, and the
   full-scale step took 599 ns with 4 pF and 790 ns with 6 pF, because stage
   1 still slewed at about 5 V/µs.

Smaller Cc without degeneration
   Cc of 1.5 pF with Cf of 6 pF doubled I_tail/Cc, but the loop's unity gain
   at code 1023 rose from 5.0 to 8.2 MHz and the margin fell to 51°. With the
   tail also raised by half, the margin fell to 45°, and the second harmonic
   rose to −66 dBc from the ringing.

Larger output stage
   Doubling the sink and the drive pfet with Cf of 6 pF moved the swing only
   from 50 to 44 mV, for 0.21 mW more at ss_hot. The swing follows the pair's
   share of its tail, not the output pole.

Degenerated pair
   This is the design taken. Each half of the pair has about 3.7 kΩ of
   res_high_po in its source (about 4.4 kΩ at ss_hot), the tail carries 36 µA
   at tt and 25.7 µA at ss_hot, Cc is 1.5 pF, Cf 5.5 pF, and the sink is 17.5
   times the bias. A DC sweep of the pair alone gives V_lin = 236 mV at
   ss_hot and 208 mV at ss_cold, where the first OTA had 98 and 83 mV. The
   tail of the full-scale step gives τ = 81 to 83 ns at ss_hot (the model
   bench's earlier tail fit, ``signoff sim signoff/dac.toml model --corner
   ss_hot`` on commit ee11ed1), so the sine's largest rate is 3.8 V/µs there.
   The table gives the bounds on the extracted ladder. The swing is from
   ``make sine`` (512 updates, run of 26 December 2026 on a clean clone of
   commit fba6591) and the settling from the CI run of 26 December 2026 on a
   clean clone of the same commit.

   .. list-table::
      :header-rows: 1

      * - bound
        - ss_hot
        - ss_cold
      * - summing node's swing against a third of V_lin
        - 55.3 against 79 mV
        - 52.1 against 69 mV
      * - I_tail/Cc against 0.314 V/τ
        - 15.6 against 3.8 V/µs
        - 14.8 against 4.0 V/µs
      * - sink less Rf's current, into the load, Cc and Cf, at midscale
        - 6.6 against 3.8 V/µs
        - 6.6 against 4.0 V/µs
      * - full-scale settling to 0.5 LSB
        - 671 ns rising, 651 ns falling, against 800 ns
        - 640 ns rising, 621 ns falling, against 800 ns

   The degeneration's drop leaves the tail 0.13 V at ss_cold and 0.099 V at
   ss with 1.98 V and 0 °C (crossing ss_high_supply), 28 mV above its
   saturation voltage there, the least headroom of any corner. The loop's
   margin is 68.7° or more at every corner of the lock (sf_cold, CI run of
   26 December 2026 on a clean clone of commit fba6591) and 63.6° or more
   at the crossings. A 32-code step at codes 0, 512 and 960 on the schematic
   ladder shows no overshoot at tt and ff_cold, where the first OTA overshot
   by 1.4 to 2.4 % at ff_cold. Power at tt rose
   from 0.452 to 0.551 mW (``signoff sim signoff/dac.toml function --corner
   tt`` on commit ee11ed1).

Offset spread doubled by the degeneration
   In the first CI run with the new OTA (commit 1f3d49b), the midscale offset
   over 98 sweeps spread to −5.43/+6.19 mV against −3.42/+2.63 mV before,
   within the ±8 mV of the row but with half its margin. The 100 sweeps of
   the CI run of commit fba6591 gave the same extremes, both at ff_cold. A Monte Carlo of the
   OTA alone in the DAC's feedback network at tt (40 seeds, a deck outside
   the project) gives an input offset σ of 1.59 mV against 0.72 mV for the
   first OTA, and 1.70 mV with ideal degeneration resistors, so the
   resistors' own mismatch adds nothing. The mirror load's mismatch is
   referred to the input through the pair's gm, which the degeneration
   halves. A mirror of 160/2.4 µm brought σ to 0.93 mV and one of 240/3.6 µm
   to 0.77 mV, but their gate capacitance put a pole near the crossover, and
   the margin at ss_hot, code 1023, fell to 60.8° and 55.6°, with a larger
   swing at the summing node (64 and 69 mV). The 80/1.2 µm mirror was kept,
   and the offset row was taken as met from its 20 seeds a corner, which
   reach only about 2 σ: 40 seeds did not meet it (the next entry but one).

Noise of the degenerated pair
   The output noise density at midscale and tt rose from 106.6 to 243 nV/√Hz
   at 1 kHz and from 53.3 to 95.7 nV/√Hz at 10 kHz (``signoff sim
   signoff/dac.toml noise --corner tt`` on commit ee11ed1), and the MOSFETs'
   share at 10 kHz from 44.5 to 87.1 nV/√Hz. Degeneration halves the pair's
   gm, so every device after it reaches the input with twice the gain. At
   10 kHz each half of the mirror load gives 59 nV/√Hz at out, each half of
   the pair 17.8 nV/√Hz and each degeneration resistor 18.8 nV/√Hz (the same
   run's noise sources). The total from 10 Hz to 500 kHz
   is 49.2 µV rms, 0.05 LSB. A longer mirror load would lower it and was not
   tried, because the mirror's source-gate voltage also sets the systematic
   offset against the output pfet.

Midscale offset beyond ±8 mV at sample 35
   The offset row over the linearity sweeps' 20 seeds a corner gave −6.74 to
   +5.90 mV (CI run of commit 1955734), but with 40 seeds, one operating point
   at code 512 on the extracted ladder (the offset bench, ``signoff sim
   signoff/dac.toml offset --samples 40`` on commit 6d5301a), sample 35 gave
   −9.30 mV at tt, −8.93 at ss_cold, −8.06 at ss_hot, −10.28 at ff_cold and
   −8.79 at sf_cold, with σ of 3.2 to 4.0 mV. The OTA's input offset,
   v(s) − v(vcm), had σ of 1.63 to 2.04 mV, doubled at out by the loop's
   noise gain, and vcm 0.28 mV. At tt the degenerated pair's gm is about
   154 µS (357 µS, with gm·R = 1.3) against the load's 265 µS, so the load's
   threshold mismatch (σ of the difference 0.85 mV for 80/1.2 µm, from the
   kit's coefficient of 5.9 mV·µm) reached the input 1.7 times over; the
   difference of the two 1.41 µm degeneration resistors (σ about 38 Ω, from
   the kit's body and head coefficients) added about 0.66 mV at 17 µA.

   The fix keeps the pair, the tail and the output stage. Each load pfet has
   about 5.3 kΩ of res_high_po in its source (gm·R = 1.4), which divides the
   load's share by 2.4 for a drop of 94 mV at tt; the pair's resistors are
   2.85 µm wide for the same 3.7 kΩ. The degeneration lowers the mirror node
   but not first, whose level the drive pfet sets, so a third resistor of
   the same size lowers the drain of xm_inp and a fourth lifts the drain of
   xm_load_a, and both halves of the pair and of the load see equal drain
   voltages. Cc rose from 1.5 to 1.8 pF. The runs below are ``signoff sim``
   on working copies of commit 6d5301a with the OTA changed as named, offset
   with 40 seeds at the five corners and loop with nominal devices.

   .. list-table::
      :header-rows: 1

      * - OTA
        - offset at out, σ and worst over the corners
        - least margin (sf_cold, code 1023)
      * - 6d5301a
        - 3.2 to 4.0 mV, −10.28 mV
        - 68.7°
      * - 7.5 kΩ loads, Cc 1.5 pF, no levellers
        - 1.38 mV at tt and 1.41 at ff_cold, +5.21 mV
        - 57.0°
      * - the same with Cc 1.8 pF
        - nominal devices alone +2.1 to +3.9 mV
        - 65.9°
      * - 7.5 kΩ loads with levellers, Cc 1.8 pF
        - 1.40 to 1.52 mV, +5.07 mV
        - 64.1°
      * - 3.5 kΩ loads of 100/1.5 µm with levellers, Cc 1.8 pF
        - 1.63 to 1.75 mV, −4.66 mV
        - 70.4°
      * - 5.3 kΩ loads with levellers, Cc 1.8 pF (taken)
        - 1.62 to 1.70 mV, −4.43 mV
        - 69.6°
      * - the same with Cc 1.5 and 1.65 pF
        -
        - 59.9° and 65.0°

   With 7.5 kΩ and no levellers the pair's drains sat 0.16 V apart at
   ss_cold and the nominal offset was +2.1 to +3.9 mV; the levellers take
   1.2 to 1.5 mV off it at out (5.3 kΩ loads, nominal devices: +0.13 to
   +0.68 mV with them, +1.36 to +2.13 mV without). The degeneration puts the
   mirror's pole near the crossover, which is why the margin fell and why Cc
   rose. The design taken gave −4.22 and −4.43 mV at worst over 80 seeds at
   tt and ff_cold (σ 1.66 and 1.69 mV). It leaves the pair 0.154 V of drain
   to source voltage at sf_cold, its least. In the same working copy the
   full-scale step at ss_hot settled in 703 ns (671 ns before), start-up,
   wake and power (0.5503 mW at tt) stayed as they were, and the output
   noise at midscale and tt fell from 242.9 to 104.9 nV/√Hz at 1 kHz and
   from 49.1 to 38.8 µV rms from 10 Hz to 500 kHz, because the degenerated
   load's noise current is smaller (noise bench on the working copy and on
   commit 6d5301a).

   In the CI run of commit e962ca0 on two cores the 40 seeds a corner gave
   σ of 1.58 to 1.66 mV, −4.55 mV at worst (ff_cold) and +4.52 mV (sf_cold),
   with every corner's mean within 0.5 mV of zero (+0.48 mV at sf_cold), and
   the linearity sweeps' 20 seeds −4.56 to +3.07 mV. The least margin is
   69.6° (sf_cold, code 1023) and the full-scale step settles in 703 ns at
   ss_hot. The loaded open-loop gain at sf_cold, code 0, is 67.3 dB against
   68.7 dB on commit 6d5301a (loop bench, nominal devices), because the pair
   keeps less drain voltage there. ``make crossings`` on a clean clone of the
   same commit missed no row, with 68.5° at worst (ss_res_low) where the
   OTA before had 63.5°.

Loop bench with Cf on the wrong side of the break
   With Cf's far plate on the amplifier's side of the loop bench's break, the
   bench read 80 to 81° at a crossover of 2.0 to 2.7 MHz at tt and ff_cold,
   because only Rf's feedback was measured. With fb on the load side it reads
   70 to 78° at 9.5 to 14.6 MHz (runs on the schematic ladder at codes 0
   and 1023).

Linearity sweep stopped at two sf_cold seeds
   With the new OTA, the first CI run (commit 1f3d49b) lost two of its 100
   linearity sweeps, sf_cold seeds 15 and 17, at code 64, where t0 rises and
   every bit falls. The lines stepped at the instant the code changed, and
   the transient's time step fell below ngspice's minimum (7.9e-12 s at
   64 s). A capacitor of 1 nF on each line only moved the failure to code 3.
   Each line now ramps from its level at the previous code over the first
   millisecond of the code's second, and the code's last point lies far
   beyond the ramp. Seed 15 then ran through (DNL −0.195/+0.067 LSB, offset
   +3.95 mV), and on seed 14 every code agreed with the stepped sweep within
   0.002 µV, with 20.5 s of analysis against 22.9 s.

Sine bench's table refused at sf_cold
   The first ``make sine`` stopped at sf_cold because two rows of the
   transient's table had the same time. Steps near a line's edge can be
   1e-14 s apart, below the ten digits that the table was printed with. The
   deck now prints time to full double precision.

Power-down mode
---------------

The figures in this section are from ``signoff sim`` runs at one corner while
the mode was built (the schematic ladder unless the extraction is named), and
from the runs named with them.

Register cleared by pd
   The first decoder cleared its register with pd and set it to code 512
   with rst_n, so t[7:0] needed flip-flops with both an asynchronous set and
   an asynchronous clear. read_slang refuses two asynchronous loads in one
   process, and with one load of a pd-dependent value Yosys leaves an
   asynchronous-load flip-flop ($_ALDFF_PP_) that the stock flow's synthesis
   does not map (its check stopped on 8 unmapped cells). The register now
   resets to code 512 alone, and each of the 21 lines is the register's
   output gated by pd (a nor2b cell), with a false path from pd in the flow's
   constraints. pd wins over rst_n, and the lines carry the register's
   content again as soon as pd falls. The routed decoder has 101 cells and
   keeps 7.14 ns of setup and 0.75 ns of hold slack.

Short-channel switches leaked into the bias and stage 1
   The first cut of the bias and OTA switches used pfets of L = 0.15 µm. In
   power-down at ff, 1.98 V and 85 °C they leaked 188 nA from VDD, and awake
   the pref clamp's 9.3 nA cut the bias by 0.4 % and the clamp on stage 1's
   output moved out by 99 µV (0.1 LSB). At L = 0.5 µm the same pfets leak a
   few picoamperes. The enable switch in the bias's resistor string was
   widened to 8 µm at that length and has 1.19 kΩ at tt and 1.59 kΩ at
   sf_cold, which lowers the bias by 0.2 to 0.3 %.

Divider switch of 45 µm
   An nfet of 45 µm at L = 0.15 µm in the divider's lower arm had 16.9 Ω at
   tt and 23.7 Ω at ss_hot and ss_res_low, against the 12 Ω that keeps vcm
   within 0.1 mV. It is now 120 µm in twenty 6 µm fingers, 6.3 Ω at tt and
   8.8 Ω at worst over the five corners and the crossings. The first drawing
   had one contact a drain column, which added about 3 Ω of wiring and left
   0.108 mV of vcm error at ss_res_low on the extraction. Five contacts a
   column with met2 and met3 plates bring the wiring to about 1.1 Ω and the
   error to 0.091 mV.

Pull-up leakage
   With the divider and the OTA off, the 22 drivers' low-threshold pull-ups
   set the power-down current. Their gates sat at vref when off, so each had
   VGS = 0 with 1.0 V across it and leaked 15.4 nA at tt, 45 nA at ff_cold,
   2.68 µA at ff, 1.98 V and 85 °C and 5.9 µA at fs_hot (driver bench).
   On the extracted ladder the power-down current was 0.341 µA at tt,
   1.044 µA at ff_cold and 60.7 µA at ff, 1.98 V and 85 °C. Awake, the same
   leakage flows from vref through every driver that pulls down, up to
   129 µA at fs_hot, and its code-dependent drop across the reference's
   10 Ω bowed the end-point INL to −0.341 LSB at code 255 with nominal
   devices (see "The bow at fs_hot" under "Crossings"). The pull-up's gate is
   now driven by an inverter of its own on VDD, and the pull-down's by the
   inverter on vref as before. On, the pull-up sees VGS = −vref exactly as
   before, so its resistance and its match with the pull-down are
   unchanged (``make drivers``). Off, it sits at VGS = VDD − vref, 0.62 to
   0.98 V, and leaks 2.1 pA at tt and 20.7 pA at ff, 1.98 V and 85 °C. The
   power-down current fell to 1.3 nA at tt and 13.4 nA at ff, 1.98 V and
   85 °C, where the decoder's 12 nA from VDD is the largest share. The
   ladder gained a vdd port and a VDD strap along the driver row, and each
   driver cell grew from 13.85 to 18.55 µm in height inside the block's
   outline. Each transition now draws 71 fC from VDD at tt and 174 fC from
   vref, where it drew 215 fC from vref, and the line's load grew from about
   5 to 8 fF. The first drawing of the two pre-drivers used two fingers each
   and made a linearity sweep on the extraction 1.6 to 1.9 times slower,
   because every finger extracts as a device of its own and the second gate
   net doubles the small capacitances inside each cell. Single fingers bring
   it to 1.3 to 1.5 times. The rest comes from the second gate net.

Time constant of the fall
   With every leg at ground, out was expected to fall through Rf and the
   branches (about 20 kΩ) into the 10 pF load in about 200 ns. The model
   bench measures 334 ns at tt (253 ns at ff_cold, 432 ns at ss_hot),
   because Cf and the OTA's output node add to the load. Out also hesitates
   for the first tens of nanoseconds while the OTA turns off, so a single
   exponential is up to 58 mV off 68 ns after pd rises at tt. At one, two
   and three time constants the transistors sit at 0.369, 0.127 and 0.044 of
   the start, against 0.368, 0.135 and 0.050. The model keeps the measured
   time constant as the area under the fall over its height.

pd left open in the testbenches
   The decoder's testbenches first left the new pd input unconnected, so
   Icarus read it as z and every line as x (4098 failures and 106 unknown
   outputs). Every instance now ties pd, and the reset test takes pd from its
   command line and stops when it is not given.

Termination's input under the VDD strap
   The VDD strap that the new drivers need runs along the bottom edge of the
   driver row, where the termination driver's input was tied to vss through a
   via below its cell. That via would have landed on the VDD strap and tied
   the termination's leg high. The input is now tied to the vss strap inside
   its cell, and LVS matches 205 devices and 28 ports.

Power-down current read as a missing unit prefix
   signoff refuses a figure below a thousandth of its limit as one that seems
   to lack its unit's prefix. With the pull-up's gate at VDD the current is
   0.0009 µA at ss_cold and 0.0013 µA at tt against the row's 1 µA, so the
   ss_cold run was refused. The current is a true figure, so the powerdown
   bench lists it in as_printed, and the row keeps its limit.

The model's decay began a nanosecond early
   When pd moved on a whole nanosecond, the model's update could run before
   the process that notes the time of the change, so the decay began 1 ns
   early. The update now reads copies made by the processes that note the
   changes. A first form of the pd logic also slowed the model's sine of
   4160 updates from 17 to 24 s. A flag now skips the search for changes
   when no input has moved. Icarus refused a table of rst_n and pd overlap
   orders as an unpacked array parameter, so the testbench builds it in a
   function instead.

Run time
--------

CI must fit 120 minutes on a machine that may have two cores, and the
project's own budget is 60 minutes on two cores. The CI run of commit 15f8528
took about 440 core-minutes, most of it in the linearity sweeps, the function
runs and the model bench on the rc extraction of the ladder. The CI run of
commit c2c7f7d took 154.7 core-minutes, 25 minutes on 8 cores, and that of
commit 0ca162f 140.4 core-minutes in 23.6 minutes on 8 cores. The notes below
are the causes found.

Core-minutes compare only between runs on the same number of cores: with
eight runs at once, each takes about 2.6 times the CPU that it takes with two.
Pinned to two cores (``taskset -c 0,1 bash .ci/run`` on a clean clone with
an empty HOME), commit 364796d ran green in 29 minutes with 54.7
core-minutes (linearity 21.3, function 13.3, faults 4.7, model 3.9, start-up
3.3, step 2.6). With the OTA of the sine section and the model's step deck,
commit fba6591 took 36.1 minutes and 65.0 core-minutes (linearity 23.9,
function 15.0, faults 7.2, model 6.1, start-up 3.7, step 2.8, the ladder's
linearity 1.2, decoder flow 1.0, loop 0.8). The model bench grew by its step
deck (see "Model's harmonics from the wrong mechanism"), and the faults with
it, because the bits-swapped fault reruns the model bench at five corners.
The function runs' 1.7 core-minutes more have not been traced. That leaves about 24 minutes of the
60 for the plan's later sections. The runs named in them
were made on this machine while other runs shared it, so their times are
about twice an idle machine's, and only counts of iterations and points
compare exactly. Each compares commit 954d2d1 with the commit that made the
change (26a4e5e for the supply nets, ba0cbd1 and 8656f4d for the linearity
and function decks, 053a12e for the model bench), run through ``signoff sim``
at the corner named.

Supply nets extracted as thousands of pieces
   Magic's resistance extraction gives every cut of a contact strip its own
   branch. The guard ring's contact strips along its whole length and the
   5 µm tap strips of the 22 drivers extracted as ladders of rungs between
   diffusion, local interconnect and met1, and the abutted met1 rails closed
   a second ladder with the met3 straps through the 22 via stacks. The raw
   extraction held 15,936 resistors on vss and 2,952 on vref, and signoff's
   reduced netlist 4,341 and 2,935 of its 8,262. Each tap now has one
   contact, the rails end 0.1 µm inside each driver and reach their strap
   through a stack of four cuts, and the ring keeps its tap and met1 all
   round with a contact about every 35 µm. Every transistor stays within the
   kit's 15 µm tap distance. signoff's netlist now holds 750 resistors on vss
   and 601 on vref (2,337 in all), 2,915 equations against 3,112. A sweep's
   ngspice time fell by about a quarter (151 against 200 s, a pair run side
   by side) and a function run's by 27 % (9 min 37 s against 13 min 13 s).
   At tt with nominal devices DNL moved by at most 0.0014 LSB and INL by
   0.0007 LSB. The offset moved by 4.2 µV and the gain error from −0.3296 to
   −0.3271 %, because the 22 drivers together now see 1.30 Ω of vref wiring
   instead of 1.57 Ω and 1.59 Ω of vss instead of 1.84 Ω, while each
   driver alone sees about 1 Ω more through its own rail piece. What remains
   is set by the transistors' own terminals, which the extraction chains
   finger to finger through the substrate and the continuous n-well of the
   driver row. A separate well for each driver would need the pre-driver
   pfet moved above the output pfet, and has not been tried.

Linearity sweep set the circuit up again at every code
   At tt the sweep took 11.0 Newton iterations and 190 ms of analysis a code,
   94 ms of it outside the matrix. In HSPICE compatibility mode every op, and
   every point of a DC sweep, sets up the circuit and its device temperatures
   again and starts Newton from the devices' default voltages, and each
   reset that moved the nodesets every 32 codes took about 0.55 s. The deck
   now runs one transient in which the code is the integer part of time, one
   code a second, so each code starts from the last code's solution, and
   keeps the last point of each code. Over a one-second step the capacitors
   carry under 0.1 pA, so each point is the code's operating point. It takes
   8.0 to 9.0 iterations a code and 0.4 to 0.56 of the time. With the same
   seed and corner, DNL and INL agree with the operating-point method within
   0.0017 LSB at every code at tt, ss_cold, sf_cold and ss_hot (two mismatch
   draws each), and an operating point at reltol = 1e-8 puts both methods
   within 0.8 µV of the output. One code every kilosecond was tried first,
   and 20 codes took 7,561 points, because the truncation error control holds
   the step near 2 s once the charges settle.

Function bench's steps held to the print step
   With ``tran 10n 65.6u`` ngspice limits the step to the 10 ns print step,
   and 5,573 of the 17,154 points at tt were 10 ns steps between the edges.
   A 50 ns limit takes 13,041 points and 10 % fewer iterations, with the same
   figures (0 codes wrong, worst 0.2329 LSB, 0.45240 mW at tt). A profile of
   the first 10.6 µs shows that the decoder and the OTA set the number of
   points and iterations, 12,554 iterations on the extraction against 12,988
   on the schematic ladder, and the extraction sets the cost of each, 211
   against 75 s of analysis.

   The points bunch at the digital edges. In the CI run of commit bdb794d an
   update at tt held about 28 points at the falling clock edge, 50 at the
   code launch 20 ns later and 77 at the rising edge, against about 50 in the
   rest of the microsecond, and the load of the decoder's devices took 58 %
   of the analysis time (394 of 678 s), the matrix factor 30 %. With
   reltol = 3e-4 in place of 1e-4 the run took 30 % fewer iterations (50,245
   against 71,346 at tt) and every sample of the 64 updates moved by less
   than 2e-5 LSB. At the other four corners it read every code right, its
   worst error within 0.001 LSB of the CI run's and its power within
   0.0001 mW. trtol = 20 on top of it took another 7 % off, but at ss_cold
   code 991 read 458 LSB off, a latch flipped as in the earlier note, so
   trtol keeps its default. These runs were made on the layout before the
   supply nets were redrawn.

Start-up bench's steps held to the print step
   The start-up bench ran 40 µs with its steps held to the 10 ns print step.
   A 20 ns limit took 1 min 51 s against 2 min 43 s at tt and read a
   settling time of 0.133 µs against 0.138 µs, within one step of the
   interpolated crossing. A 50 ns limit read 0.152 µs and was not taken.
   These runs too were made on the layout before the supply nets were
   redrawn.

Model bench ran the whole DAC
   The model's comparison ran the whole DAC with its gate-level decoder,
   about 16 core-minutes a corner here, and its planted fault reran that at
   five corners. The model starts at the register's lines, so the comparison
   now drives dac_core by the lines at 1 MS/s over the function bench's 64
   codes, 1 ns edges through 1 kΩ, with gear, the default reltol and steps of
   at most 50 ns (100 ns put the sample after the full-scale fall 0.004 LSB
   off a run with 10 ns steps). dac_core's samples agree with the whole DAC's
   within 5e-5 LSB at every code at tt, and a model run took 3.4 core-minutes
   at tt on the extraction before the supply nets were redrawn.

Power-down and the new driver in CI's time
   The powerdown bench adds five runs of about 45 s of CPU each on the
   extraction, and its fault a layout build and one more run. The pull-up's
   gate on VDD gives each driver a second gate net, and in runs of both
   trees side by side at tt a linearity sweep on the extraction took 1.3 to
   1.5 times as long (31.9 against 22.4 s at tt, 34.5 against 28.6 s at
   fs_hot) and the function run 1.12 times. Single-finger pre-drivers had
   already brought the sweep down from 1.6 to 1.9 times. The CI run of
   commit 1955734 pinned to two cores took 62.9 minutes and 114.5
   core-minutes (linearity 37.3, function 31.3, faults 11.6, model 10.9,
   start-up 6.3, step 5.5, powerdown 3.0) while a second CI run used two
   other cores, and a run of the same commit with ``make crossings``,
   ``make sine`` and ``make datasheet-plots`` on the other six cores took
   62.8 minutes and 115.8 core-minutes. The run of commit 8a16861 took 38.0
   minutes and 69.7 core-minutes alone. The step, start-up and model benches
   did not change, yet took 1.4 to 2.2 times their earlier CPU, so the
   machine's load accounts for much of the growth. With the offset bench's
   200 operating points (2.7 to 2.8 core-minutes), the CI run of commit
   e962ca0 took 63.0 minutes and 115.1 core-minutes while ``make sine``,
   ``make crossings`` and ``make datasheet-plots`` used the other six cores,
   and the runs of commits 6a72081 and 6ae0835 (the same circuits and
   benches with these documents), each alone on the machine, 58.4 minutes
   and 106.7 core-minutes (linearity 33.5, function 26.5, faults 12.9,
   model 9.4, start-up 5.4, step 4.0, powerdown 2.7, offset 2.7) and 63.2
   minutes and 115.6 core-minutes (linearity 39.3, function 25.6, faults
   13.0, model 10.8, start-up 6.5, step 4.9, powerdown 2.8, offset 2.6).
   The same sweeps took 17 % more CPU in one idle run than in the other, so
   the budget of 60 minutes is not held and stays listed in
   signoff/pending.

Crossings
---------

``make crossings`` ran the loop, step, startup, powerdown, linearity,
function and inl_bow benches once with nominal devices, on the extracted
ladder with the schematic OTA, bias and decoder, at seven corners beyond the
five of the lock (crossings/crossings.toml). The figures below are from its
run of 26 December 2026 on a clean clone of commit e962ca0 (build/crossings/
rows.txt and the benches' logs). No row was missed at any of them. ff at
1.62 V and 85 °C adds fast and hot at low supply, and ff at 1.98 V and 85 °C
(ff_hot) the corner where the power-down current is largest. The two
passives-against-transistors runs pair high resistance and capacitance with
ff at 1.98 V and 0 °C, and low resistance and capacitance with ss at 1.62 V
and 85 °C.

.. list-table::
   :header-rows: 1

   * - corner
     - process, supply, temperature, passives
     - phase margin, worst (°)
     - open-loop gain (dB)
     - tail (V)
     - settling rise / fall (ns)
     - DNL (LSB)
     - INL (LSB)
     - start-up (µs)
     - function, worst (LSB)
     - power-down (nA)
     - wake (µs)
   * - fs_hot
     - fs, 1.62 V, 85 °C, typical
     - 72.7
     - 69.5 to 71.9
     - 0.160
     - 554 / 531
     - −0.184 / +0.068
     - −0.110 / +0.238
     - 0.235
     - 0.234
     - 6.2
     - 1.151
   * - sf_hot
     - sf, 1.62 V, 85 °C, typical
     - 72.3
     - 68.3 to 71.2
     - 0.199
     - 551 / 529
     - −0.162 / +0.065
     - −0.091 / +0.210
     - 0.232
     - 0.205
     - 6.7
     - 1.091
   * - ss_high_supply
     - ss, 1.98 V, 0 °C, high
     - 82.5
     - 72.9 to 75.4
     - 0.099
     - 657 / 650
     - −0.169 / +0.062
     - −0.103 / +0.217
     - 0.278
     - 0.212
     - 1.9
     - 1.190
   * - ff_low_supply
     - ff, 1.62 V, 85 °C, low
     - 69.1
     - 68.6 to 71.5
     - 0.189
     - 418 / 395
     - −0.177 / +0.075
     - −0.096 / +0.242
     - 0.165
     - 0.240
     - 9.5
     - 0.886
   * - ff_hot
     - ff, 1.98 V, 85 °C, low
     - 73.9
     - 72.2 to 74.0
     - 0.157
     - 413 / 406
     - −0.177 / +0.075
     - −0.099 / +0.245
     - 0.156
     - 0.243
     - 13.4
     - 0.763
   * - ff_res_high
     - ff, 1.98 V, 0 °C, high
     - 83.3
     - 73.3 to 75.2
     - 0.127
     - 673 / 666
     - −0.129 / +0.058
     - −0.068 / +0.188
     - 0.289
     - 0.187
     - 2.0
     - 1.185
   * - ss_res_low
     - ss, 1.62 V, 85 °C, low
     - 68.5
     - 68.8 to 71.6
     - 0.159
     - 408 / 381
     - −0.226 / +0.080
     - −0.139 / +0.277
     - 0.163
     - 0.270
     - 2.1
     - 0.910

The lowest margins, 68.5° and 69.1°, are at code 1023 with low passives at
1.62 V and 85 °C (crossover 7.8 and 8.0 MHz). The
open-loop gain falls below 70 dB at the ends of the swing at every corner at
1.62 V and 85 °C, as it does at the slow corners of the lock. The tail keeps
the least voltage, 0.099 V, at ss_high_supply, where the degeneration's drop
is largest against the pair's gate-source voltage. The power-down current is
largest at ff_hot, 13.4 nA, of which 12.2 nA is the decoder's leakage from
VDD.

The bow at fs_hot
   Before the pull-up's gate moved to VDD, fs_hot bowed the end-point INL
   negative (−0.341 LSB at code 255, gain error −0.95 %) where every other
   corner bowed it positive. The inl_bow bench runs the nominal linearity
   sweep on the extraction as built and with one suspect taken out at a
   time: the OTA replaced by an amplifier of gain 10⁶, the pull-ups scaled
   until the driver's ratio is 1.00 at that corner, the pull-ups' off-state
   leakage cut, and the reference's 10 Ω replaced by 1 mΩ. In runs of the
   same bench on the earlier driver, fs_hot gave −0.341/+0.022 LSB as built,
   −0.363/+0.021 with the ideal amplifier, −0.248/+0.013 with the pull-ups
   matched, −0.105/+0.243 without the leakage and −0.134/+0.097 with the
   ideal reference. The leakage set the bow: each off pull-up leaked 5.9 µA
   there, the number of off drivers follows the segment count and the zero
   bits, and their current through the reference's 10 Ω bowed the curve in
   a sawtooth within each 64 codes (0.50 LSB at code 63 against 0.06 LSB at
   code 64). The OTA worked slightly against it and the ratio added about
   0.01 LSB. With the pull-up's gate at VDD the run named above gives:

   .. list-table::
      :header-rows: 1

      * - corner
        - as built
        - ideal amplifier
        - pull-up matched
        - no leakage
        - ideal reference
      * - fs_hot
        - −0.110 / +0.238
        - −0.121 / +0.225
        - −0.117 / +0.239
        - −0.110 / +0.238
        - −0.112 / +0.124
      * - sf_hot
        - −0.091 / +0.210
        - −0.100 / +0.203
        - −0.084 / +0.208
        - −0.091 / +0.210
        - −0.093 / +0.100
      * - ff_hot
        - −0.099 / +0.245
        - −0.106 / +0.232
        - −0.099 / +0.245
        - −0.099 / +0.245
        - −0.102 / +0.114
      * - ss_res_low
        - −0.139 / +0.277
        - −0.150 / +0.269
        - −0.141 / +0.278
        - −0.139 / +0.277
        - −0.141 / +0.152

   Every corner now bows positive. About half of the bow is the legs' own
   code-dependent current through the reference's 10 Ω, and most of the
   rest is the drivers' resistance in the binary section, about 0.1 LSB by
   a nodal calculation by hand. The driver's ratio and the OTA each move the
   INL by 0.02 LSB or less.
