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
     - ``ota_dc`` (``make review``) prints every device's vds - vdsat at two trim codes. On the final OTA the least margin of any OTA device is 49.7 mV at ss_cold with trim 9 (the code that corner picked on the schematic; on the extracted core it picks 14, where the vbp sink of ota_bias leaves saturation), 121 mV at ff_hot with trim 0 and 122 mV at tt with trim 2 (signoff sim, schematic, runs ``build/sim/ota_dc_ss911``, ``ota_dc_ff03`` and ``ota_dc_final``). Every row runs at ss_cold.
   * - R2
     - high
     - A tanh limiter fast enough to start in 3 us settles at 217 mV on c2 and pulls the oscillator 6 to 12 % low.
     - A gated res_high_po loss G_T of 15 uS on c2 and a weak-inversion negative-gm cell of about 1.3 G_T, biased from the PTAT/R current of the bias cell (``c2_test``). It leaves 124 mV on c2 and the oscillator 3.2 % below the notch at tt on the extracted core. 1.1 G_T gave 85 mV and 2.4 % (run ``build/sim/tm_b``) but left two of twelve mismatch samples without oscillation (a development run of the notch and ladder benches), so 1.3 G_T stays.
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
     - Cascoded copies, and cross branches cascoded like the copies. The trim target is 256 / (1 - 0.024), from the -2.4 % that the oscillator sat below the notch on the typical part at its trimmed code (``testmode``, extracted core, run ``build/sim/g4_testmode_tt``), set by ``OSCILLATOR_OFFSET_PCT`` in ``sylna/trim.py``. The offset moves with process and trim code, which a fixed target does not follow, because G_T and the negative-gm pair run from iptat and not from the trim (datasheet, Trim procedure).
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
     - Run. ``ladder_mismatch`` steps a trimmed mismatch sample with the same stimulus as ``ladder_stb`` and reads the ripple 4.5 to 6.5 us after the step. All twelve samples read 0.17 to 0.52 mV on the extracted core (the clean-clone CI run of commit cb59cc5 named in the README). One schematic sample of the degenerated OTA rang at 737 mV (run ``build/sim/mm_all``), so the extracted figures hold for these samples only.
     - ``ladder_stability_mismatch``, 12 samples in CI.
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

Review of the first channel
---------------------------

The first channel was measured and read again against the plan, and six more cases were found. Figures name their runs. ``build/sim/...`` runs are ``signoff sim`` runs of the named bench, on the extracted core unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - high
     - The benches divided the output by the current into iin. With the 100 pF coupling and the mixer's 20 kOhm this hid a high-pass corner at 80 kHz, and the typical part read +1.9 dB at 0.5 MHz from the mixer.
     - Every gain and input-referred figure is taken from the mixer's Norton current, coupled through 10 nF (a corner near 0.8 kHz). The first channel then read -0.04 dB at 0.5 MHz and -0.53 dB at 8 MHz at tt, and -0.97 dB at 8 MHz at ff_hot, 85 C and 1.62 V (runs ``build/sim/notch_r13`` and ``notch_all``, schematic). The datasheet states the source and the coupling.
     - ``tests/test_bench.py::test_gain_from_the_mixer_current`` puts a 20 kOhm input on the stand-in channel, so the source loss at 8 MHz is 3.0 dB more than at 100 kHz. The test failed by that amount with the gain divided by the current into iin (a development run on a patched copy of ``sylna/bench.py``).
   * - R14
     - high
     - One OTA output gave 9.4 pA/rtHz at 700 kHz and the channel 38.8 pA/rtHz, against 3.6 and 15.
     - ``noise_budget`` splits the channel's .noise by block and by device class. The levers were measured on the cell first (doc/failures/ota_noise_levers.md) and five designs were tried (doc/failures/ota_noise_attempts.md). The two that reached 3.2 and 3.3 pA/rtHz per output rang the A-node loops and broke the oscillator, and two more pushed THD to 3.3 and 8.2 %. The kept OTA has 5 kOhm under every NMOS mirror device, 7.0 pA/rtHz per output and 28.2 pA/rtHz at the input (``noise``, tt, schematic). The row stays unmet.
     - ``input_noise`` (signoff/pending), ``noise_budget`` in ``make review``.
   * - R15
     - high
     - The trim ran out at both ends.
     - tail = Iu (2.5 + code) with Iu = 2 I_ref/17 (doc/failures/trim_range.md). On the extracted core tt trims to code 6, ff_hot to code 2 and ss_cold to code 14 (CI run of commit cb59cc5). ff_hot keeps two spare codes but steps 10 to 12 % there, and ss_cold keeps one. A linear mirror with two spare codes at each end and a 9 % step reaches a tail ratio of 3.38, and the corners need 3.4 to 3.6.
     - ``test_code`` and the trimmed benches at every corner print their reads. Listed in signoff/pending (trim_step).
   * - R16
     - high
     - At ss_cold the notch and the oscillator parted by 15 %.
     - The cause was not headroom. The stopband split into two nulls through a leak on the shared VCM line, which every INT and RES pair kicks with its input swing, and through the sections' bias pass device, which sits below threshold at ss_cold (doc/failures/cold_stopband_split.md and shared_vcm_split.md). Sections 1 and 3 now take VCM through 100 kOhm onto their own 20 pF, the test cell and the squarer onto 2 pF each, and the pass device is W=20. At tt the notch deepened from 54 to 112 dB (CI run of commit cb59cc5). The ss_cold part now trims to code 14, where the vbp sink in ota_bias leaves saturation and the test-mode error reads 27.0 % (CI run of commit cb59cc5), so the row stays unmet. With F1 to F4 it reads 8.2 % (CI run of commit 7aa17a8). ``ota_dc`` shows 49.7 mV for every OTA device at code 9 and 121 mV at ff_hot, code 0 (schematic).
     - ``trim_sweep`` and ``ota_dc`` in ``make review``. ``test_frequency`` and ``notch_frequency`` (signoff/pending).
   * - R17
     - high
     - With 12 mismatch samples the trimmed notch spread over 1.65 to 2.28 MHz, and no row saw it.
     - The project's own rows with 12 trimmed samples: notch_frequency_mismatch, test_frequency_mismatch and ladder_stability_mismatch. On the final design the notch spreads over 1.89 to 2.48 MHz and the test-mode error reaches 22.5 % (CI run of commit cb59cc5), so the first two stay unmet. With the amplitude loop and the start-up fix (F1, F2) they read 1.63 to 2.27 MHz and 19.1 % (CI run of commit 7aa17a8). The ladder holds 0.52 mV at worst.
     - The three rows in ``signoff/sylna.toml``.
   * - R18
     - medium
     - The stability benches ran at the code-6 bias, while ff_hot trims lower.
     - ``tia_stb`` and ``input_stb`` now take their bias from the bias and trim cells and loop over all 16 codes. That run found the TIA at 26 degrees at code 0 on a crossing corner, so the TIA and the input stage now take I_ref and only the OTAs follow the code (doc/failures/tia_starved_at_low_trim.md). The least margins are 60.0 and 47.5 degrees over every corner and crossing (run ``build/sim/crossings_tia2``, schematic). ``ladder_stb`` runs on each corner's trimmed part.
     - ``tia_phase_margin``, ``input_phase_margin``, ``ladder_stability``.

Crossings of the corners
------------------------

Each block's shortest bench was run once at the crossings of the specification's ranges (doc/crossings.md). The TIA lost its margin at low codes, which R18 mends. At ff devices, 85 C and 1.62 V the PMOS cascode of the output copies sat 20 mV into triode at code 0 until vbpc was referred to vcm (doc/failures/ota_headroom_hot.md). On slow devices with low passives the trimmed channel misses two rows. Its gain at 8 MHz falls more than 1 dB below the 100 kHz gain at 1.62 V, and its notch rises above 2.24 MHz at -40 C and 1.98 V, because the test-mode oscillator there sits more than 3 % below the notch at the trim point and the trim lands high. Both are listed in signoff/pending (crossing_rc_low). The crossings at which the whole channel was not run are named in doc/crossings.md.

Findings on the trimmed channel
-------------------------------

These came out of the corners once the drawn core was in the channel. ``build/sim/...`` runs are ``signoff sim`` runs of the named bench, on the extracted core unless they say schematic. ``bias_dc`` holds no part of the core.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - The test-mode oscillator ran at up to 142 mV on c2, beyond the OTAs' linear range, and its frequency fell with amplitude (development decks at ff on the schematic cells, doc/failures/test_amplitude_pulling.md). The drawn core missed oscillation_frequency at ff_hot (1.719 MHz at -40 C and 1.98 V).
     - An amplitude loop in ``c2_test`` steers part of the negative-gm tail, and a 0.5 MOhm zero under its integrator damps it (doc/failures/test_amplitude_pulling.md). The amplitude settles at 51 to 64 mV. ``testmode`` reads 2.42 % at tt, 2.18 % at ff_hot and 8.21 % at ss_cold, with amp_error_20us_pct at 0.7 % or less (CI run of commit 7aa17a8). The drawn core now meets oscillation_frequency at tt (1.80 to 2.09 MHz) and ff_hot (1.79 to 1.95 MHz) in the same run.
     - ``test_frequency``, ``test_amplitude``, ``oscillation_frequency``. ss_cold stays in signoff/pending.
   * - F2
     - high
     - At -40 C and 1.98 V the bias start-up stayed on at every corner, and I_ref rose 14 % and iptat 52 % from 1.62 V. The cold notch at 1.98 V was the channel's highest (2.29 MHz at tt, CI run of commit cb59cc5).
     - The start-up's pull-down on vq is W=16 (doc/failures/bias_startup_cold.md). I_ref now moves 3.9 % and iptat 4.3 % over the supply at -40 C (run ``build/sim/g3_bias_dc``), and the tt notch at -40 C and 1.98 V reads 2.175 MHz (run ``build/sim/g3_notch_tt``).
     - ``bias_dc`` over temperature and supply in ``make review``, ``bias_startup``, ``notch_frequency``.
   * - F3
     - medium
     - The section tail line vbn_s carried the input swing of section 1's OTAs into every section, and at ss_cold the stopband split in two from code 10 up.
     - Sections 1 and 3 take vbn_s through 100 kOhm onto their own 20 pF (doc/failures/vbp_sink_headroom.md, which also records why the fold sources and not the vbp sink run out at ss_cold).
     - ``trim_sweep`` at ss_cold in ``make review``, ``notch_frequency``.
   * - F4
     - medium
     - With the amplitude loop every bench at ss stopped in its first trim read, because the kit's ss nfet model at W=0.42 L=20 has no operating point at 27 C.
     - The detector tail and its reference are W=0.5 L=20 (doc/failures/ss_nfet_no_operating_point.md).
     - Every trimmed bench at ss_cold.
   * - F5
     - medium
     - At ss_cold, -40 C and 1.62 V the ladder loses 1.57 dB at 8 MHz, because DIF1 and DIF3 lead at 8 MHz.
     - Three attempts are recorded in doc/failures/passband_8m.md. A lag on the differentiators' c inputs meets the row at every corner but moves the ss_cold notch below 1.76 MHz at 85 C, so none is kept.
     - ``passband_8m`` (signoff/pending).
   * - F6
     - medium
     - At ss_cold the part trims to code 14. At -40 C and 1.62 V the oscillator sat 8 % below the notch, and the drawn core runs at 1.69 to 1.73 MHz at 85 C (CI run of commit 7aa17a8). The schematic sweep showed the oscillator above the notch, so the cold gap lay in the drawn part.
     - The cold gap was the gated copies' mirror-gate passes: an NMOS pass on gn, which sits at 0.8 to 0.9 V, has no overdrive at ss_cold, and on the drawn core its resistance with the gate node's wiring put the copy's pole near the oscillation. The gated copies are now switched on their cascode gates, with the mirror gates direct (doc/failures/gated_copy_gate_pass.md and test_copy_gate_switch.md), and ``testmode`` reads 0.15 % at ss_cold, 2.79 % at tt and 2.36 % at ff_hot (CI run of commit 57eb2a5). At 85 C the drawn core still runs at 1.70 to 1.74 MHz at ss_cold, because the tail leaves saturation at ss and 85 C and the fold sources at 1.98 V, and at ff, 85 C and 1.62 V it fell from 1.789 to 1.736 MHz, because the vcm-referred vbpc leaves the test copies' PMOS sources at the edge there (doc/failures/ota_headroom_hot.md, CI run of commit 57eb2a5).
     - ``test_frequency``, ``oscillation_frequency`` (signoff/pending), ``ota_dc`` and ``trim_sweep`` in ``make review``.
   * - F7
     - medium
     - The drawn core's resonator in test mode peaks at 1.513 MHz in a small-signal AC at ss, 27 C, 1.8 V and trim 6, against 1.762 MHz with the core's schematic in its place, so a model built from the schematic OTA ran its oscillator 4.7 % fast at ss_cold and trimmed two codes low (doc/failures/model_agreement.md).
     - The layout draws each input device as two fingers of W=1 where the schematic has one W=2 device, which LVS merges, and its mirror gates carry extracted wiring. Read from the extraction, the core's copies have 1.7 % less gm at tt and mirror poles of 23 to 64 MHz against 230 to 460 MHz in the schematic cell. The model therefore takes INT2 and DIF2 from the drawn core itself. The layout is unchanged.
     - ``model_agreement`` at every corner.

Review of the drawn channel
---------------------------

The revised plan's cases on the channel with its drawn core were taken in here. Each case below gives what is built for it in this design and the test or run that covers it, with figures from the clean-clone CI run of commit 264e190 unless a line names another run. Cases whose fix belongs to the OTA's headroom and noise work say so plainly and name the pending rows that hold them open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R19
     - high
     - CI took 47 to 50 minutes on 8 cores, and the channel bench was one serial ngspice run of 1,391 to 1,842 s per corner, so its ss_cold and ff_hot runs alone set about 31 minutes.
     - The channel bench trims on the test-mode core (``netlist/test_core.spice``: bias, trim, ota_bias, the resonator with its test cells and the squarer) with the counter in d_cosim, makes one counted read of the whole channel at the chosen trim in a process of its own and fails if the two codes part by more than 2 counts, and then records the two tones on the whole channel with its sampler, settling, window and reltol unchanged. It took 842, 960 and 926 s of one core at tt, ss_cold and ff_hot with the same rejection as before (76.3, 68.9 and 84.8 dB), and the codes agreed within 2 counts. int1_sign now fails test_amplitude on the testmode bench (three runs) instead of attenuation on the notch bench (twelve). int3_out_missing fails passband_0m5 on the notch bench, because faults run side by side and one thd run, the other bench it fails, outlasts the notch bench's twelve (a second CI run, commit af506fb). CI as a whole still took 52 minutes, because it is now held by the CPU of all its runs together (about 20,000 s on 8 cores), most of it in the trim reads that every trimmed bench makes on the whole channel so that a mismatch sample keeps its devices. The README's CPU table says what stands between CI and 30 minutes.
     - CI's wall time and each bench's CPU time in the README, from the run named there.
   * - R20
     - high
     - The A-node rule read the damping off the admittance's real part. With each loop OTA's excess phase, the node's equation s C_A (gm + s C_A) + 2 gm^2 = 0 reaches Q of 5 at 15 degrees, and a DIF2 +A2 copy 10 % stronger than RES2 takes most of the margin left.
     - Not mended in this design. The dampers (16 kOhm and 66 fF on each A node) still hold the loops. The model now gives the A2 loops' Q from each OTA's measured phase with DIF2's +A2 copy 10 % weaker and stronger than RES2: 1.81 and 1.82 at tt, 0.86 and 0.88 at ss_cold, 2.32 and 2.31 at ff_hot (model bench, run ``build/sim/model``, commit c93f579). These come from the whole ladder's poles near the ringing frequency, not from the reduced A-node equation, and the ss_cold pair may be another pole. Sizing the DIF and RES OTAs by this rule is part of the noise work on the OTA.
     - ``ladder_stability`` at every corner, ``ladder_stability_mismatch`` on 12 trimmed samples, and the model bench's Q figures.
   * - R21
     - high
     - With 0.25 V of degeneration at 3.3 uA the fold diode is a 100 kOhm node, and at ss, -40 C and 1.62 V the tone's peak lifts its gate to 1.23 V, so a vbpc referred to VCM can't serve the fold cascodes too.
     - The output cascodes and the PMOS mirror diodes' cascodes take vbpc from a PMOS replica that hangs 0.23 V above vcm (a follower on vcm and a Vgs multiplier in ota_bias), and the fold cascodes take a line of their own, vbpf, from the long diode that used to make the shared line. The output cascodes now keep 57 to 172 mV at ss_cold's four ends at code 14 and 106 mV at ff, 85 C, 1.62 V and code 0, against -148 and -20 mV before (``ota_dc``, runs ``build/sim/budget_ota_dc_*``). A fold line from a replica of the fold diode, and one from a replica of the fold-source drop, were built and measured. With today's 16 mV of mirror degeneration both left the notch 4.8 % apart between 1.62 and 1.98 V at ss_cold and -40 C, which notch_frequency can't absorb, so the vdd-referred line is kept until the degeneration of the noise work is in (doc/failures/ota_headroom_hot.md). The fold sources at ss and 1.98 V and the tail at ss and 85 C stay short of 50 mV (signoff/pending, ota_margin_ss).
     - ``ota_dc``, ``tone_margin`` and ``trim_sweep`` in ``make review``, doc/ota_budget.md, and oscillation_frequency and notch_frequency at ss_cold's four ends.
   * - R22
     - medium
     - The plan still described a tanh limiter, which would settle at 52 to 106 mV at 85 C and swing each DIF2 fold side past a 3.3 uA bias.
     - The amplitude loop in ``c2_test`` is what is built, and the datasheet describes it. ``testmode`` now prints DIF2's fold-side peak beside amp_final_mv as fold_peak_pct: 41 % at tt and ff_hot and 82 % at ss_cold, where DIF2's fold sides rest near 3 uA, not 5 uA (CI run of commit 57eb2a5). At the corners' own points the swing is 51.7 to 63.9 mV, but at 85 C it reaches 66.4 mV at tt and 69.8 mV at ss_cold. A higher amplitude reference held 47.6 to 58.9 mV everywhere, but let a mismatch sample's DC offset on c2 stop its oscillator, so it was taken back (doc/failures/test_swing_hot.md). Both cases stay open (signoff/pending, dif2_fold_peak and test_swing).
     - ``testmode`` at every corner (amp_final_mv and fold_peak_pct).
   * - R23
     - high
     - Current mismatch and flicker both scale as gm_eff^2/(W L), so degeneration at a held pole improves copy mismatch only about 1.45 times, while each section's zero must track the resonator's within about 2 % (one sigma).
     - Not mended in this design. The model's population of 10,000 parts (12 fixed-seed kit mismatch samples of the blocks, run ``build/sim/model_population``, commit 1885a32) puts each zero's sigma at 3.5 to 3.9 % after trim and each section's zero against the resonator's at 4.3 %, with 93.0 % of parts inside 1.76 to 2.24 MHz. The sigmas come from the sampled copy gm errors, not yet from Pelgrom areas of each copy and tail, and the drawn core's finger devices were not sampled apart, so they are a lower bound.
     - notch_frequency_mismatch and test_frequency_mismatch on 12 trimmed samples (signoff/pending), and the model's zero sigmas.
   * - R24
     - medium
     - At tt the trimmed notch shows nulls at 1.996 and 2.043 MHz while the oscillator reads 1.948 MHz, and no figure said which zero is where.
     - The model bench prints the three zeros apart, and the notch bench prints the nulls it finds. The section capacitors are predistorted from the model's zeros (``python3 -m sylna.model.predistort``, doc/model.md), which puts the model's three zeros at tt within 0.14 % (1.9807, 1.9834 and 1.9807 MHz, run ``build/sim/budget_model``), and the channel at tt shows one null (doc/failures/section_zero_split.md). At the temperature ends of ss_cold the zeros part again by up to 2 % (two nulls at -40 C and 1.62 V).
     - The model bench's zero figures and the notch bench's nulls at every corner.
