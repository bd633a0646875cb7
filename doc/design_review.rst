Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification added three cases later. Each finding is listed with the case that failed, its
severity, the fix that the design carries, and the bench or run that covers it. Where the covering
run is not built yet, the row says so and the item stands in ``signoff/pending``. The figures in
the failing cases are the reviewers' estimates from the plan, not simulations.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The bank was released on the PH2F rise and the DAC about 3 ns later. The charge left on
       each when its top plate opened was lost in different fractions, so the mean code read
       1.046 times the input, 1.14 % of full scale high at +0.3 V.
     - serious
     - Comparators fire on CLK in mid-PH1F and the bank and every DAC unit move on the same
       PH2F edge. OTA1 sees only the net packet, and the loss is one common factor on c1.
     - ``dc_accuracy_typical`` and ``dc_accuracy`` rows (``modulator`` bench). The in-loop
       packet bench for the model is not built yet.
   * - 2
     - Each DAC unit switched when its own comparator resolved, so the fed-back charge depended
       on overdrive (about 53 uV in band at the slow corner).
     - serious
     - The latched code moves every unit on the common PH2F edge. The unit drivers follow the
       latch while their rail is at VREFN, and the rail rises on the PH2F edge.
     - whole-circuit transient (``modulator``). The metastability rate in the model is not
       built yet.
   * - 3
     - Reference and top-plate switches of the DAC opened on the same edge through different
       drivers, so gate charge landed on plates still on the summing node.
     - serious
     - The reference rails return at the next CLK rise, after the top plates have left the
       summing node on the PH2F fall and are back on VCMI.
     - ``dc_accuracy`` at every corner
   * - 4
     - OTA1's 1/f noise was not budgeted (about 52 uV in band).
     - serious
     - OTA1 is chopped at fs/2 by CHOP inside the OTA.
     - ``sndr`` row, not built yet (the model)
   * - 5
     - OTA1's 70 MHz bandwidth ignored the feedback factor of about 0.33 and could not settle in
       40 ns.
     - serious
     - OTA1 is sized with the feedback factor of 0.33 in its bench. It reaches about 116 MHz at
       typical, short of the plan's 130 MHz, and settles to 0.05 % in 25 ns at the slow and cold
       corners, against the 40 ns row.
     - ``int1_settling`` (``int1_step``)
   * - 6
     - Mid-rail switches at ss, 1.08 V, -40 C reach tens of kilohms and could not settle a
       1.4 pF sample in one short phase.
     - serious
     - Each bank tracks for three cycles and samples on its own PH1F fall. Top-plate, release and
       DAC switches reach only VCMI, VREFN and VREFP. Other mid-rail switches are sized for that
       corner.
     - ``switches`` bench at the corner crossings, ``dc_accuracy`` at cold
   * - 7
     - With VCMI at 0.35 V the PMOS input pair left the tail in triode at the cold corner.
     - serious
     - VCMI is 0.2 V.
     - ``int*_step`` and ``int*_ac`` at cold
   * - 8
     - The flash threshold pairs worked far outside their linear range at the outer thresholds.
     - serious
     - Each comparator has its own passive summer whose top plates are reset to mirrored ladder
       taps, so the threshold is subtracted as charge and the input pair decides near 0 V.
     - ``comp_delay`` and ``comp_offset`` rows (centre and outermost thresholds)
   * - 9
     - The phase-margin configuration of the specification never occurs, and the real hold and
       integrate states had less margin.
     - serious
     - The specification's rows stay, and rows for the real PH1F and PH2F states are added.
     - ``int1_pm_phases``, ``int2_pm_phases``, ``int3_pm_phases``
   * - 10
     - Twelve whole-circuit runs at 13 minutes each would not fit the CI budget.
     - serious
     - The whole-circuit run is held to 8 minutes on one thread and 800 transistors.
     - run time and transistor count in the README, CI time of every landing
   * - 11
     - 20 % OTA excess noise is not reachable with a folded cascode.
     - minor
     - 50 % is budgeted and the banks may grow to 1.6 pF.
     - ``sndr`` row, not built yet (the model)
   * - 12
     - OTA2's bandwidth of 170 MHz was short for 0.5 % in 10 ns.
     - minor
     - OTA2 is sized for 200 MHz.
     - ``int2_settling``, ``int3_settling``
   * - 13
     - Without an input feed-forward the third integrator carried the input.
     - minor
     - The input is fed forward to every summer (b0 = 1).
     - ``startup`` and ``dc_accuracy`` rows. The model's swing report is not built yet.
   * - 14
     - Only VDD was ramped at power-up, so VREFP forward-biased PMOS wells.
     - minor
     - The bench ramps every reference, the input and the bias with VDD. DAC PMOS wells sit on
       VDD.
     - ``startup`` row
   * - 15
     - RST_N was released at the end of the supply ramp.
     - minor
     - RST_N stays low for 8 master cycles and SEL is 0000 during reset.
     - ``startup`` row. The Icarus reset test is not built yet.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 16
     - Refresh capacitors of the first integrator's common-mode feedback that load the outputs
       while the packet settles would lower c1 by about 1 % in one cycle of four, and mix shaped
       quantization noise from fs/4 and fs/2 into the band (about 70.5 dB).
     - serious
     - The refresh capacitors of OTA1 are precharged on PH2S and put on the outputs on PH1S,
       when neither a bank nor the DAC is on the summing node.
     - the circuit (hulmod_ota1, hulmod_int1). The per-cycle gain measurement (``int1_loop``)
       and the model's four gains are not built yet.
   * - 17
     - The input tracking of the banks lags a moving input by the gate's time constant, whose
       resistance changes with the input, and no bench with a moving input exists. About
       -76 dBc of third harmonic at the cold corner, SNDR near 71 dB, unseen by every row.
     - serious
     - None yet. A transient bench that samples a 95 kHz, -6 dBFS sine through one bank at every
       corner, with the harmonics fed to the model, is planned with the model. The bank gates'
       on-resistance at the corner crossings is recorded in doc/switches.md.
     - not built yet (``tracking_distortion`` in ``signoff/pending``)
   * - 18
     - A wiring fault that leaves the second integrator undriven keeps the loop stable and the
       mean code right, so the DC rows and the model agreement pass with first-order shaping.
     - serious
     - The modulator bench samples y1, y2 and y3 in every cycle and predicts each step from the
       recorded previous state and code with the loop equations. The worst integrator's rms
       step error is the figure ``state_error_pct``.
     - ``loop_states`` row of the project's configuration (at most 10 %, every corner and input)

Review of the first circuit
---------------------------

The first landed circuit was read as a designer would, and each weak point below was simulated one
block at a time on the schematic outside the signoff configuration before it was repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - One bank behind its transmission gate (5 and 10 um, 349 fF, 100 ohm source) tracking a
       97.7 kHz sine at -6 dBFS gave -66 dBc of third harmonic at the cold corner, because the
       gate's mid-rail resistance (6.7 kohm there) makes the tracking lag nonlinear.
     - serious
     - Each bank side tracks through a 1 um NMOS whose gate is bootstrapped from a 152 fF
       capacitor, charged to VDD while the gate is open, so the gate stays 0.90 to 0.92 of VDD
       above the input at every input level. The capacitor recharges in every cycle of reset
       too, so the first sample after reset has the full drive. tracking_distortion on the
       schematic, four banks rotating through hulmod_drivers (clean-clone CI run of commit
       97dbd94; the ff, 1.08 V, 105 C figure from a scratch run of the same deck): worst of HD2 and HD3 -119.1 dBc
       at tt, -110.0 at slow, -104.5 at cold, -121.9 at fast, and -116.3 dBc at ff, 1.08 V,
       105 C (a scratch run of the same deck).
     - ``tracking_distortion`` row of the project's configuration (at most -88 dBc, every corner)
   * - R2
     - The folding sinks, the output sources and the cascode boosters of OTA1 sat outside the
       chopper, about 40 uV of flicker noise at the modulator input at tt against 8 uV of budget.
     - serious
     - The output chopper of OTA1 moved from the pair drains to between the folding nodes and
       the output cascodes, so the sinks are chopped with the pair; the booster outputs and the
       PMOS sources have choppers of their own. The output and booster choppers run on the
       overlapping phases CHM and CHMB and the source chopper is PMOS on the non-overlapping
       CHOP and CHOPB, both low in the gap, so no chopper opens both paths of a current at
       once. int1_noise on the schematic (clean-clone CI run of commit 97dbd94): the unchopped flicker (cascodes and chopper switches)
       is 0.33 uV at the modulator input at tt, 0.41 uV at slow and 0.38 uV at cold.
     - ``int1_flicker_residual`` row of the project's configuration (int1_noise, at most
       8 uV at tt, slow and cold)
   * - R3
     - OTA1's white noise added 55 to 60 % to the kT/C noise, leaving about 72.2 dB at the slow
       corner against the 1 dB margin of the plan.
     - serious
     - The banks grow to 400 fF (two 200 fF units each, DAC units scaled with them). OTA1's pair was widened for a gm/id near 13 at 1.7 times the current (126 uA of tail at
       tt), its input chopper switches widened from 2 um to 8 um, and 183 fF across its outputs
       lowers the noise bandwidth. int1_noise on the schematic (same run): OTA1 white noise 10.8 nV/rtHz
       at tt and 13.6 nV/rtHz at slow, in-band thermal noise 40.6 uV at tt and 43.6 uV at slow,
       and an SNDR estimate of 73.4 dB at slow with the quantization noise, the 1/f residual and
       the distortion at their budgets (.noise estimates).
     - int1_noise prints the thermal estimate and ``sndr_db`` at every corner; the sndr row
       of the model bench, which is not built yet, judges it
   * - R4
     - The loop states were read 5.5 ns into PH1F, while y1 still recovers from the load of the
       next stage, and int3 was compared with a lossless integrator.
     - moderate
     - The modulator bench reads the states 11.8 ns into the cycle, just before the PH1F fall,
       predicts each step with the leak of the OTA gain (68.6 dB for OTA1 and 40.6 dB for OTA2 at
       tt, from int1_ac and int2_ac), and prints y1 at the comparators' decision against y1 held
       as ``y1_decision_weight``. ``int1_loop`` fits the delivered bank and DAC fractions of every
       cycle of the frame at reltol 1e-4.
     - ``loop_states`` row, ``int1_fraction_spread`` row (at most 0.1 %, every corner)
   * - R5
     - comp_tran's operating point came only from the transient fallback.
     - moderate
     - comp_tran and comp_offset instantiate hulmod_flash itself (no copy of its switches) and
       start from a defined state: P1 and P2 overlap for the first 0.3 ns so that every summer
       plate starts on a driven node, the latches start from initial conditions, and a short
       first cycle precedes the decision, so no operating point comes from the fallback.
     - ``comp_delay`` row
   * - R6
     - The comparator offset sigma of 8.48 mV at the gates (about 25 mV at u) left little
       margin, and the -3.7 mV error of the outer slice at fast was not explained.
     - moderate
     - Not repaired. A slice with its regeneration devices lengthened to 0.18 um and its latch
       behind two inverters reached 7.14 mV of sigma, but stopped the whole modulator at tt with
       'timestep too small' in a centre-slice decision and was set aside. On hulmod_flash itself
       the kept slice reads 7.81 mV (comp_offset, 30 samples at tt, schematic, clean-clone CI run
       of commit 97dbd94), and the outer trip points lie 26.75 mV outside the ideal at u at cold
       (comp_tran, same run) with the centre within 3.25 mV; both stay in the pending list.
     - ``comp_offset`` row
   * - R7
     - In reset the DAC ran with no bank charge against it and lifted the first integrator's
       summing nodes to 0.53 to 0.60 V, where the OTA1 input pair is off at the cold corner. The
       shorted bottom plates of int2 and int3 carried no common-mode charge, so their summing
       nodes also sat near 0.5 V through reset and between 0.26 and 0.38 V after 100 cycles. The
       startup row read a steady dip at the phase edge.
     - serious
     - While no bank is selected the DAC rails stay on VREFN and the DAC top plates keep moving
       between VCMI and the summing nodes, which holds the summing nodes near VCMI. The bottom
       plates of int2 and int3 return to VCM in PH2F. ``startup_cm_mv`` is read just before the
       PH1F fall of cycle 33 and the edge dip is printed apart as ``edge_cm_mv``.
       While no bank is selected, OTA1's CMFB is also held in its reset state (P1S and P2S both
       high), OTA1's summing nodes are held on VCMI, and int2 and int3 are cleared (summing nodes
       on VCMI, outputs shorted): without that the 100 ns supply ramp took the summing nodes to
       0.62 to 0.74 V at cold (modulator, vin = 0, schematic) before the CMFB had taken hold.
     - ``summing_cm_high``, ``summing_cm_low`` and ``startup_swing`` rows (modulator bench,
       cycles 4 to 32, every corner and input)
   * - R8
     - int1_ac broke the common-mode loop inside a cap_cmim subcircuit, a node that an extracted
       netlist does not have.
     - serious
     - hulmod_int1 is an OTA core (hulmod_ota1, VCTL a port) and a switched-capacitor leaf
       (hulmod_int1_sc, with the CMFB capacitors). int1_ac breaks the differential loop at the
       OTA outputs and the common-mode loop at VCTL between the two. At tt on the schematic the
       old break gave 86.72 degrees and the new one 86.66 degrees (a scratch copy of int1_ac with
       both). int2 and int3 are split the same way, and every loop-gain and step bench now loads
       the integrator with the real next stage.
     - ``int1_pm``, ``int1_cm_pm``, ``int1_pm_phases`` rows
   * - R9
     - The whole-circuit run had little time to spare against the 8 minutes of the budget.
     - moderate
     - The run is timed in every signoff run and recorded in the README.
     - CI time of every landing
   * - R10
     - The noiseless in-band error of the whole circuit at tt was 4 dB above the ideal loop on the
       same record.
     - serious
     - None yet: the mechanism is not found, and the item stays in the pending list
       (``loop_nonlinearity``). int1_loop prints the first integrator's packet dependence and
       its dependence on the previous code, the first places to look.
     - ``int1_loop`` figures ``packet_dependence_pct`` and ``dac_memory_pct``; the transistor
       validation against the model is not built yet
   * - R11
     - With the drawn first integrator simulated, the noise figures put every extracted OTA1
       device in the unchopped group, because the extracted netlist does not keep the
       schematic's names, and the residual read 37.7 to 48.2 uV against 8 uV.
     - serious
     - scripts/noise_figures.py finds each extracted device in the schematic by its model, its
       gate, drain and source nets and its length, leaves dummies out, and fails on a device it
       cannot place. On the drawn OTA the residual is 0.35 uV at tt, 0.43 uV at slow and
       0.39 uV at cold (.noise estimates, doc/design-notes/int1_extracted.md).
     - ``int1_flicker_residual`` row; tests/test_noise_figures.py
   * - R12
     - On the drawn OTA, int1_ac's operating point with the outputs held 0.4 V apart failed at
       cold and ngspice's transient fallback ran past signoff's time-out, so no int1_ac row had a
       figure at cold; the whole modulator at cold with vin = 0.3 stopped with 'timestep too
       small' at 3.532 us despite the 0.25 ns step limit, in a step where a late slice decision
       and the chopper's change fell together.
     - serious
     - int1_ac starts the outputs from a .nodeset at the servo's level; the whole-modulator bench
       limits its steps to 0.1 ns (doc/design-notes/modulator_bench.md).
     - ``int1_gain``, ``int1_pm``, ``int1_cm_pm``, ``int1_pm_phases`` and every whole-modulator
       row at cold
   * - R13
     - The drawn first integrator delivers 1 to 2 % less of the DAC packet than its schematic at
       tt and splits it by chopper state, positions 0 and 2 about 1 % under 1 and 3, so the
       spread over the frame is 1.0 to 1.3 % at every corner against 0.23 to 0.50 % on the
       schematic and 0.1 % of the row.
     - serious
     - None yet. Retiming the chopper to the PH2F fall did not change the split (third recorded
       attempt); the mechanism in the layout is not found, and the row stays in the pending list.
     - ``int1_fraction_spread`` row (int1_loop on the extracted netlist)
   * - R14
     - int1_loop's code and packet tables both have an even period, so positions 0 and 2 of the
       frame (one chopper state) meet only the odd codes and positive packets, and positions 1
       and 3 only the even codes and negative packets. The per-position fractions therefore mix
       the position with the code and the packet's sign. A scratch copy of the tt deck (drawn
       first integrator) with codes 2 to 6 in a period of seven cycles and packets in a period of
       five gave a spread of 0.679 % against 0.9995 %, bank fractions 0.9869, 0.9825, 0.9864 and
       0.9832, DAC fractions 0.9675, 0.9621, 0.9687 and 0.9681, and a packet dependence of
       +0.296 % against -0.685 %.
     - moderate
     - The tables now have periods of seven (codes 2 to 6) and five (packets), both prime to the
       frame, and tests/test_int1_loop_figures.py checks the fit on a known loop with them. The
       spread is 0.61 to 1.01 % over the corners, still in the pending list.
     - ``int1_fraction_spread`` row
   * - R15
     - The model, with its parameters from the block decks and the first integrator extracted,
       reads 71.3 dB at tt, 70.3 dB at slow and 71.3 dB at fast at -6 dBFS, and 73.2 to 75.9 dB with
       every noise source off against 87 dB for the ideal loop. Changing one term at a time in its parameter
       files shows the DAC fraction of position 1, 0.6 % below the other three, costing 5 to 6 dB
       of the noiseless figure at tt and slow, and the packet dependence costing most at fast. With
       every fraction equal the thermal noise of the first integrator still leaves less than 1 dB
       above 72 dB at slow. The first integrator leaves about 5 % of its summing-node step unsettled
       at the end of PH2F (time constant about 3.4 ns), and the position dependence remains with an
       ideal DAC, so it lies in the first integrator.
     - serious
     - Attempt 1 (DAC rails raised before PH2F, wider unit and rail PMOS) raised every DAC fraction
       by 0.4 % at tt and 1.0 % at slow and the model's figure by 0.7 dB at both, but left the dip
       of position 1; it is recorded in the DAC's design note and not in the cell yet. Position 1
       is also lowest on the schematic (by 0.26 % against 0.6 % drawn) and with OTA1's CMFB
       refreshed in every cycle, so neither the layout alone nor the refresh once per frame causes
       it. With both leaves on their schematics the model reads 73.1, 70.6 and 73.6 dB at tt,
       slow and fast, so the layout costs about 2 dB. Attempt 2 (OTA1's tail 1.5 times larger, on
       the schematic) met 72 dB at slow only while the common-mode levels moved off their
       reference, and fell back to 70.3 dB with the reference retrimmed; it is recorded in the
       model's design note. The cure lies in the first integrator: OTA1 redesigned for faster
       settling at slow with its sinks and CMFB levels, lower summing-node parasitics in the drawn
       leaf, and larger banks for the noise.
     - ``sndr`` row (model bench), ``int1_fraction_spread`` row
   * - R16
     - After reset the sequencer holds its count at 0 for the two cycles of its synchroniser and
       does not see a PH1S at those rises. In the first frame after release, banks 1 and 2 are
       released in positions 2 and 3 and CHOP is in the opposite state until the next PH1S.
     - minor
     - The count now runs from the release of rst_n and follows PH1S while the synchroniser holds
       SEL at 0000. sequencer_tb expects the aligned first frame, and the previous RTL fails it
       (checked in Icarus).
     - ``sequencer_bench`` row
   * - R17
     - The first whole-modulator transient with a tone (tt, -6 dBFS at 91.146 kHz, 3072-cycle
       record, first integrator extracted) reads 77.0 dB, against 80.5 dB for the model with its
       noise off on the same record. On transistors the in-band error is almost all HD3 at
       -77.1 dBc (2.6 µV remain with the harmonics fitted out); the model gives HD3 at -84.6 dBc and
       14.4 µV of other error. The model lacks a third-order mechanism and overstates the
       quantization noise that the position-dependent fractions fold into the band.
     - serious
     - None yet. The mechanism of the HD3 is to be found (first suspects: the reference rails
       behind their source resistance under a code-dependent load, and OTA1's gain over the swing
       of y1), added to the model, and the tightened rerun made for the convergence check.
     - ``loop_nonlinearity`` in signoff/pending, ``make validation``
