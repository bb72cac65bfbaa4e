Design review
=============

The plan was reviewed before design, and a second review added four cases. Each
finding below names its failing case, its severity, the fix (or the reason there
is none yet) and the test or run that covers it. Figures come from the runs named
in the README's results table unless a line names another run.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A PMOS diode load over an NMOS pair and tail needs 1.8 to 1.9 V at ss and -40 C, so every OTA stops at 1.62 V.
     - Folded OTA with cascoded NMOS fold diodes and cascoded copies. The PMOS cascode gates sit near 0.1 V because the pfet threshold is about 1 V. Vgs-referenced vcm from the bias cell.
     - ``ota_dc`` (``make review``) prints every device's vds - vdsat at two trim codes. On the final OTA the least margin of any OTA device is 49.7 mV at ss_cold with trim 9 (the code that corner picks), 121 mV at ff_hot with trim 0 and 122 mV at tt with trim 2 (signoff sim, schematic, runs ``build/sim/ota_dc_ss911``, ``ota_dc_ff03`` and ``ota_dc_final``). Every row runs at ss_cold.
   * - R2
     - high
     - A tanh limiter fast enough to start in 3 us settles at 217 mV on c2 and pulls the oscillator 6 to 12 % low.
     - A gated res_high_po loss G_T of 15 uS on c2 and a weak-inversion negative-gm cell of about 1.1 G_T, biased from the PTAT/R current of the bias cell (``c2_test``). The first cut used 1.3 G_T, which left 124 mV on c2 and the oscillator 3.2 % below the notch at tt on the extracted core. 1.1 G_T gives 85 mV and 2.4 % (signoff sim testmode, tt).
     - ``testmode`` rows at every corner, with the c2 amplitude printed (amp_final_mv).
   * - R3
     - high
     - The A-node loops ring at sqrt(2)*gm/(2*pi*C_A) and are unstable with slow mirrors.
     - Seen on the first OTA at 47 MHz (doc/failures/a_node_ringing.md). Fast OTA (16 degrees at 100 MHz) and a series 16 kOhm, 66 fF damper on each A node.
     - ``ladder_stb`` at every corner on each corner's trimmed part, and ``ladder_mismatch`` on 12 trimmed mismatch samples.
   * - R4
     - high
     - The kit's thermal noise is about 2.2 times 4kT*gm and NMOS flicker dominates at 700 kHz, so small mirrors give a noisy ladder.
     - Improved, not met. Every NMOS mirror device now has 5 kOhm of res_high_po under its source, which takes one output from 9.4 to 7.0 pA/rtHz (``ota_noise``) and the channel from 38.8 to 28.2 pA/rtHz. See R14.
     - ``ota_noise`` (``make review``) splits thermal and flicker noise by device, then the ``noise`` row at every corner (listed in signoff/pending).
   * - R5
     - medium
     - Output conductance moves the notch away from the oscillator, so the trim centres the oscillator and not the notch.
     - Cascoded copies, and cross branches cascoded like the copies. The oscillator sits 2.4 % below the notch at tt on the extracted core (``testmode``, signoff sim, run ``build/sim/tm_b``), so the trim target is 256 / (1 - 0.024), set by ``OSCILLATOR_OFFSET_PCT`` in ``sylna/bench.py``.
     - ``testmode`` f_error_pct and ``notch`` f_notch_mhz at every corner.
   * - R6
     - medium
     - Capacitance on the A nodes costs gain at 8 MHz.
     - The series RC damper adds loss at the ringing frequency. A plain 150 fF capacitor cost 0.3 dB more at 8 MHz.
     - ``notch`` dev_8m_db at every corner and temperature end.
   * - R7
     - medium
     - Each output sign needs a cross-mirror branch, so the OTAs draw more than the first budget.
     - Fold diodes carry half the pair current (5.25 uA), so each copy and cross branch costs 5.25 uA.
     - ``supply`` idd_ma at tt.
   * - R8
     - medium
     - A vcm tied to the supply misses the ss_cold window, and at ff_hot with trim 0 the tail falls and HD3 rises.
     - Vgs-referenced vcm from a replica of the pair device.
     - ``thd`` at every corner with its own trim, and ``ota_dc`` at both trim ends.
   * - R9
     - medium
     - A dead or stuck oscillator leaves the code at 0, which reads as the fastest part.
     - The counter ends a window of 1023 clk32 cycles with code 1023 and done.
     - The logic bench is not built yet (signoff/pending). The trim search refuses a code of 1023 (``tests/test_trim.py``).
   * - R10
     - medium
     - A transmission gate of small devices has 0.11 V of overdrive near 0.8 V at ss and 1.62 V, so sampled values lag.
     - A bootstrapped NMOS switch (W=2 L=0.15) with an 80 fF boot capacitor. A transmission gate of W=7 L=0.15 devices gave 100 mV of tracking error at ss_cold in the same bench.
     - ``sampler`` (``make review``) at ss_cold, 0.47 mV of tracking error (signoff sim, schematic), and THD and rejection measured on the sampled output.
   * - R11
     - medium
     - The 32 MHz sampler folds noise onto 700 kHz, which .noise can't show.
     - The noise bench prints a labelled folded estimate beside the locked figure.
     - ``noise`` folded_estimate_pa_rthz.
   * - R12
     - medium
     - Four reads of the whole channel per trim make the trims alone longer than CI.
     - Two or three predicted reads per trim, with clk32 held still outside the channel bench.
     - Each bench's CPU time in the README.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Status and fix
     - Covered by
   * - 1
     - high
     - A mismatched part can oscillate in the A-node loops while every row passes, because ladder_stb runs without mismatch and untrimmed.
     - Still open. The damper gives real damping near the ringing frequency, but the margin against copy mismatch has not been run.
     - Listed in signoff/pending (ladder_mismatch).
   * - 2
     - high
     - Flicker-sized devices rule out the planned A-node capacitance and mirror poles.
     - Held for this design. The first OTA, sized for flicker, rang at 47 MHz. The fast OTA meets the loops and misses the noise row.
     - ``ota_noise`` and the ``noise`` row (signoff/pending).
   * - 3
     - medium
     - With the negative-gm cell biased from the trimmed unit, g_neg/G_T scales with sqrt((8 + code)/14) and the oscillator dies at low codes.
     - Fixed as suggested. G_T is a gated res_high_po divider, and the negative-gm cell takes the untrimmed PTAT/R current of the bias cell, so the ratio holds over trim.
     - ``testmode`` at every corner, where the trim spans the codes each corner needs.
   * - 4
     - medium
     - A second trim read with test_en held high returns the previous code.
     - Fixed in the counter. test_en low clears done, each rise of test_en starts one measurement, and the trim changes only while test_en is low. The trim reads of every bench pulse test_en.
     - The ``channel`` bench reads the real counter two or three times. The logic bench with repeated reads is not built yet (signoff/pending).
