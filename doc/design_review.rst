Design review
=============

Faults were found in the plan before design work, by reading it against the
specification and working concrete cases through it, without simulation. Each
is listed below with its failing case, its severity, the fix and the run that
covers it. The results are from the schematic, with estimated wire loads, in
the CI run of 25 December 2026 on a clean clone (``.ci/run``, which calls
``make test`` and so ``signoff run signoff/dac.toml``; SIGNOFF OPEN, 11 of 17
specification items met, the planted fault caught) unless another run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 16 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R1
     - The DNL, INL and offset rows had 20 samples and no corners, so their
       mismatch ran at tt alone.
     - serious
     - Every mismatch row lists the five corners, so linearity runs 100 times.
     - rows dnl_low, dnl_high, inl_low, inl_high, offset
     - 100 sweeps ran, 20 a corner at all five corners.
   * - R2
     - The input pair in strong inversion at 0.7 V common mode starves its
       tail at ss_cold and loses its slew current on a rising step.
     - serious
     - Pair near weak inversion (128/3.2 µm lvt), tail about 24 µA, Cc 3 pF.
     - rows settling and phase_margin at ss_cold, tail voltage printed by the
       loop bench
     - Tail 0.198 V at ss_cold, the lowest of the five corners. Settling
       473 ns at ss_cold, margin at least 69.8° there. For a purer sine (N1)
       the pair got 3.7 kΩ of degeneration a side and a 36 µA tail, and with
       the degenerated mirror of R9 Cc is 1.8 pF. Its tail keeps 0.128 V at
       ss_cold and 0.119 V at ff_cold, now the lowest of the five corners,
       and settling is 667 ns at ss_cold with a margin of at least 76.3°
       there (CI run of commit e962ca0).
   * - R3
     - With a 100 µA sink the output pfet keeps too little current at code
       1023 at ss_hot, and the margin falls to 50 to 54°.
     - serious
     - Sink sized to I_tail·(1 + CL/Cc) + 30 µA at the lowest bias, 14 times
       the bias current.
     - row phase_margin at codes 0, 512 and 1023, every corner
     - Worst 66.4° (ff_cold, code 1023). ss_hot code 1023 gives 69.6°.
       With the OTA of N1 the sink is 17.5 times the bias, and the worst
       margin is 69.6° (sf_cold, CI run of commit e962ca0).
   * - R4
     - The falling step at ss_hot is slew-limited by the sink, and the
       settling budget counted too few time constants.
     - serious
     - Sink of R3, and a budget with the two-pole count at the margin reached.
     - row settling, rising and falling printed apart
     - Worst 493 ns falling at ss_hot (457.6 ns rising), against 800 ns.
       With Cf across Rf (N1) every step is first order with τ ≈ Rf·Cf, and
       the worst is 703 ns rising at ss_hot (679 ns falling, CI run of
       commit e962ca0).
   * - R5
     - A 168 kΩ divider cannot clear the pair's charge from vcm before 800 ns,
       and a capacitor large enough to hide it slows start-up.
     - serious
     - 7 units over 3 units (8 kΩ at vcm) with 3.6 pF of decoupling.
     - step bench (vcm deviation at the settling instant), row startup
     - vcm deviation 0.050 to 0.085 mV at the settling instant at the five
       corners. Start-up at most 0.203 µs (ss_hot).
   * - R6
     - Judging the function row against the nominal line puts code 0 1.7 LSB
       off with ideal parts.
     - minor
     - Codes 0 and 1023 are among the 64 codes, and the line is drawn through
       their measured outputs.
     - rows function_typical and function
     - 0 codes wrong at all five corners, worst 0.233 LSB (ff_cold).
   * - R7
     - No corner held the slow pfet, and the driver term was taken as Ron/2
       where the ladder gives Ron/3.
     - minor
     - sf_cold is the fifth corner. fs_hot, sf_hot, ss at 1.98 V and passives
       against transistors run as crossings outside CI. The DNL budget carries
       the Ron/3 term.
     - every row at sf_cold, ``make crossings``
     - Every row met at sf_cold. No row missed at the six crossings of
       ``make crossings`` (nominal devices).
   * - R8
     - The plan counted two heads per res_high_po unit where the model has one.
     - minor
     - Unit figures corrected (79.7 kΩ, σ 0.195 %), matching budget unchanged.
     - rows dnl_low, dnl_high, inl_low, inl_high
     - DNL −0.472 to +0.148 LSB and INL −0.355 to +0.664 LSB over all
       corners and seeds.
   * - R9
     - The σ 2.3 mV budget predates the pair's degeneration, which halves
       its gm; 40 seeds gave −10.28 mV.
     - serious
     - Degenerated mirror (5.3 kΩ), levelled drains, Cc 1.8 pF.
     - row offset_midscale
     - Met, −4.55 to +4.52 mV (CI run of commit e962ca0).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 16 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - S1
     - The DNL rows run on the schematic ladder, though the specification
       asks for the extracted one. A segment leg routed with 30 µm of local
       interconnect adds about 2.3 kΩ (1.4 % of the leg, 0.9 LSB at that
       transition), and neither a schematic sweep nor a capacitance-only
       extraction sees it.
     - serious
     - The ladder's own configuration will run linearity with the extracted
       ladder, wire resistance included, and the schematic OTA, under the DNL
       limits at all five corners with 20 seeds. DNL stays pending until then.
     - rows dnl_low and dnl_high in dac.toml, row dnl in ladder.toml
     - The ladder is drawn and extracted with wire resistance in both
       configurations. 100 sweeps on that extraction (20 seeds at each of the
       five corners) gave −0.512 to +0.194 LSB in the CI run of commit
       ebb5825. The wiring in series with each segment leg is 110 to 135 Ω
       of metal.
   * - S2
     - No planned run had ff devices at 1.62 V and 85 °C, where the OTA could
       lose gain with 0.22 V across the output pfet at 1.4 V out. The
       passives-against-transistors runs had no supply or temperature.
     - minor
     - ff at 1.62 V and 85 °C is a crossing. High resistance and capacitance
       run with ff at 1.98 V and 0 °C, low with ss at 1.62 V and 85 °C.
     - ``make crossings`` (corners ff_low_supply, ff_res_high, ss_res_low)
     - No row missed. Phase margin 68.5° at ss_res_low and 69.1° at
       ff_low_supply (code 1023), open-loop gain down to 68.3 dB (sf_hot),
       with the OTA of N1 and R9 (``make crossings`` on commit e962ca0).
       Figures in the design notes.

Review of the layout, model and logic plan
------------------------------------------

The plan's sections on the drawn ladder, the model, the decoder's bench and
flow and the planted faults were read against the specification, the locked
limits, the built circuits and signoff's help, without simulation. The
results of L1, L4 and L5 are from the CI run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 16 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - L1
     - Only the ladder's configuration extracted wire resistance, and its
       row uses nominal devices, so the mismatch sweeps that hold dnl_low and
       dnl_high would have run on a capacitance-only extraction.
     - serious
     - The ladder takes parasitics = "rc" in dac.toml too.
     - rows dnl_low and dnl_high in dac.toml, 20 seeds at five corners
     - Met. 100 sweeps on the rc extraction: DNL −0.504 LSB (ss_cold) to +0.230 LSB (sf_cold), CI run of commit 15f8528.
   * - L2
     - A tail at a tenth of its width crashes the step bench instead of
       failing a row, and moves no figure of the model.
     - serious
     - The second circuit fault exchanges bits 4 and 5 at the ladder's
       instance in dac.spice and must fail model_agreement.
     - fault entry with fails = "spec:model_agreement"
     - Caught. The slip now sits at the ladder's instance inside dac_core,
       which the model bench drives by the register's lines. With the patch,
       model_agreement read 16.03 to 16.05 LSB at the five corners, against
       0.105 to 0.120 LSB without it (CI run of commit c2c7f7d), and the
       fault's five reruns took minutes where they had taken about 70
       core-minutes.
   * - L3
     - A DC analysis never clocks the register, so a DC comparison of model
       and DAC reads the reset code.
     - serious
     - The model's transistor side is a clocked transient at 1 MS/s over
       the 64 codes, sampled at the end of each update.
     - row model_agreement at five corners
     - Met. The model agrees with the clocked whole DAC within 0.107 to
       0.122 LSB at the five corners, the worst update at code 1023 (CI run
       of commit 15f8528).
   * - L4
     - Listing the drawn ladder in place of leg_driver and vcm_divider
       leaves LVS and extraction without those subcircuits.
     - serious
     - leg_driver and vcm_divider stay schematic cells beside the drawn
       ladder in both configurations.
     - ladder.toml lvs and pex, every dac.toml bench on the extracted ladder
     - LVS matched (``signoff run signoff/ladder.toml --only drc,lvs,pex``), and every dac.toml bench ran on the extracted ladder in the CI run.
   * - L5
     - The ladder's locked row reads linearity.dnl_abs_max_lsb, which the
       script did not print.
     - serious
     - linearity.py prints dnl_abs_max_lsb, with tests of −0.6/+0.3 and
       −0.3/+0.6 in both orders and a garbled sweep.
     - ladder.toml row dnl, tests/test_linearity.py
     - Printed. 0.161 to 0.189 LSB over the five corners with nominal devices (CI run of commit ebb5825, signoff/ladder.toml SIGNOFF PASS); the tests pass.

Review of the plan beyond the specification
-------------------------------------------

The plan's section on the work beyond the specification (verification on two
cores, a purer sine, the power-down mode, the OTA and bias drawn, the macro)
was read against the specification, the rest of the plan and the built
circuits, without simulation. N1, N2, N3, N5, M1 and the minor notes on the
power-down mode are built, and their results are from the runs named in
them. N4 belongs to a part that is not built yet, and its result is still
open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 16 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - N1
     - A 2 pF feedback capacitor (Rf·Cf = 20 ns) asks 15.7 V/µs of the
       output for the sine's largest step of 0.314 V, where stage 1 and the
       sink give about 5 V/µs at ss_hot, and the summing node still swings
       73 to 90 mV against a linear range of 67 to 80 mV.
     - serious
     - The summing node's swing, the output's slew and the full-scale settling
       are solved together at ss_hot and ss_cold before the OTA is changed.
     - transistor sine bench at ss_hot and ss_cold, row settling
     - Met with Cf of 5.5 pF and 3.7 kΩ of degeneration a side (design
       notes, "Sine purity"), and Cc of 1.8 pF since R9. At ss_hot and
       ss_cold the summing node swings 59.1 and 56.5 mV against a third of
       the pair's linear range, 79 and 69 mV, stage 1 slews at about 13.0
       and 12.3 V/µs (the figures taken with 1.5 pF, 15.6 and 14.8 V/µs,
       scaled by 1.5/1.8) against the 3.8 and 4.0 V/µs asked, and the
       full-scale step settles in 703 and 667 ns (``make sine`` and the CI
       run of commit e962ca0). The transistors' SFDR is 74.7 dBc at ss_hot
       and 74.0 dBc at ss_cold, 73.2 dBc or more at the five corners. With
       the first OTA, runs outside the project gave 55.8 to 59.4 dBc at the
       slow corners.
   * - N2
     - The loop bench breaks the loop between the OTA's output and out, so a
       Cf inside the OTA would stay on the OTA's side of the break and the
       margin would read high.
     - serious
     - Cf gets its own OTA port (fb), tied to out in dac_core and to the load
       side of the break in the loop bench.
     - row phase_margin, the Miller capacitor fault
     - Met. With fb on the load side the loop bench reads 69.6° or more at
       crossovers of 5.2 to 11.7 MHz at the five corners, and the Miller
       capacitor fault is caught with Cf present (margin −28.8° to −41.9° at
       the 15 points), CI run of commit e962ca0. With Cf on the amplifier's side the bench had read
       80 to 81° at 2.0 to 2.7 MHz (design notes).
   * - N3
     - Lines gated by pd after the register would be timed against the
       1 MHz clock, pd unknown in the reset test would leave t[7:0] unknown,
       and reset winning over pd would leave code 512's legs drawing 25 µA.
     - serious
     - pd takes priority over rst_n and has a false path like an asynchronous
       reset. The reset test runs with pd low and with pd high.
     - rows decoder_setup and decoder_reset
     - Met. Each of the 21 lines is the register's output gated by pd after
       the register (a register cleared by pd would need flip-flops with
       both an asynchronous set and clear, which read_slang and the stock
       flow's synthesis do not map), and flow/decoder.sdc gives pd a false
       path. The routed decoder (101 cells) keeps 7.14 ns of setup and
       0.75 ns of hold slack. The reset test runs with pd low (code 512) and
       pd high (every line low), on the RTL and the gate netlist, with 0
       unknown outputs, and decoder_tb checks every line low under 40 pd
       episodes, some overlapping rst_n, and the lines again one clock after
       pd falls (CI run of commit 1955734).
   * - N4
     - The stock flow buffers the decoder's ports and adds a clock tree and
       repair cells, so the macro's drawn decoder would not be the simulated
       one.
     - serious
     - build/decoder.spice is written from the flow's final netlist, tap and
       fill cells dropped, once the macro is drawn.
     - the macro's LVS
     - Not built yet.
   * - N5
     - At 40 s a sweep, the five function runs, the fault's reruns and the
       rest already made 166 core-minutes against 160, before the later
       sections, so CI would not fit 120 minutes on a 2-core machine.
     - serious
     - Every item has its budget (linearity 70, function 25, model 10,
       faults 15, the rest 25, later sections 15). The model bench drives a
       lines-driven dac_core instead of the whole DAC, and .ci/run prints
       the core-minutes of ``make test`` bench by bench.
     - .ci/run's printed core-minutes, bench by bench
     - Met on two cores. The CI run of commit c2c7f7d took 154.7 core-minutes
       (25 minutes on 8 cores): linearity 72.3 (100 sweeps in dac.toml and
       5 in ladder.toml, 40 s of analysis a sweep on average), function
       37.0, model 10.7, faults 8.4, and 26.1 for the rest. The total is
       within 160, but the function runs exceed their 25 and the other items
       their budgets by up to 2.3 core-minutes, which leaves 5.3 of the 15
       for the later sections. A second run, of commit 0ca162f with the same
       benches, took 140.4 core-minutes, with every item within its budget
       but the function runs (35.8). On eight cores each run takes about
       2.6 times the CPU that it takes on two, so the budget is now held on
       two cores: 60 minutes there. A clean clone of commit 364796d pinned to
       two cores ran green in 29 minutes with 54.7 core-minutes, and one of
       commit fba6591, with the OTA and model of N1 and M1, in 36.1 minutes
       with 65.0 core-minutes (function 15.0, model 6.1, faults 7.2), so the
       budget row left signoff/pending. With the power-down mode and the
       offset row, two runs alone on the machine took 58.4 and 63.2 minutes
       (commits 6a72081 and 6ae0835), and the row is back in
       signoff/pending.
   * - M1
     - The model's SFDR agreed with the transistors' within 1 dB through its
       second harmonic (−56.4 dBc at ss_hot), where the transistors' largest
       spur is the third (−56.7 dBc, slewing) and their second is at
       −72.7 dBc.
     - serious
     - The model's dynamics follow the transistors' (a level-dependent time
       constant, slew matched to stage 1), checked against a transistor sine
       bench harmonic by harmonic.
     - transistor sine bench and model bench at the five corners
     - Partly met. The model's time constant is a quadratic in the level for
       each direction, its slew a tanh, and the bits lag the segment lines.
       Its SFDR is within 2.8 dB of the transistor sine bench at the five
       corners and its second harmonic within 3 dB at four (at sf_cold
       −74.5 dBc against the transistors' −88.5 dBc), its third harmonic
       2.1 to 12.3 dB low (``make sine`` on commit e962ca0), which
       signoff/pending lists. The stretch row sfdr is met: the model gives
       71.4 to 74.7 dBc in the CI run of commit e962ca0.
   * - m1
     - ff_cold is the fast corner that leaks least, so the power-down current
       at tt and the lock's corners would hide the largest leakage.
     - minor
     - The power-down current is shown at ff, 1.98 V and 85 °C too.
     - ``make crossings`` (corner ff_hot)
     - Shown. 13.4 nA at ff_hot, 12.2 nA of it the decoder's from VDD, against
       1.3 nA at tt (``make crossings`` and the CI run of commit e962ca0).
       With the drivers' pull-ups at a gate-source voltage of 0 V when off,
       as first built, it was 60.7 µA there and 1.04 µA at ff_cold; their
       gates are now driven from VDD (design notes, "Pull-up leakage").
   * - m2
     - With every leg at ground, out is pulled to 0 V through Rf and the
       branches, not left floating.
     - minor
     - The wake time starts from 0 V, and the datasheet and the model say so.
     - row wake_time, the model's pd input
     - Met. Out rests within 0.01 mV of 0 V in power-down at the five
       corners, the wake to 0.5 LSB of code 0 takes 0.771 to 1.354 µs, and
       the model falls to 0 V with the time constant that the model bench
       measures, 266 to 451 ns (CI run of commit e962ca0).
   * - m3
     - Two divider switches of opposite types track neither over the sf and
       fs corners nor over supply.
     - minor
     - One nfet in the 3-unit arm, at most 12 Ω.
     - ladder.toml's LVS and extraction, the linearity rows
     - Met with 120 µm, 6.3 Ω at tt and 8.8 Ω at worst over the five
       corners and the crossings; 45 µm gave 23.7 Ω. On the extraction vcm
       moves by at most 0.091 mV (ss_res_low). The switch is drawn in the
       ladder core, and ladder.toml ends SIGNOFF PASS.
