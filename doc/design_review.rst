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
