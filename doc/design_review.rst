Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and it
was fixed where they showed a fault. A second reading of the fixed plan found five more cases (R1 to R5).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. A test named as pending is listed in ``signoff/pending`` until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inactive slice tops shorted onto b put a term on b that does not follow the magnitude and flips with
       the sign, so +0 and -0 differ by 1.6 LSB and the 3·fLO response reaches -33 dBc.
     - serious
     - Inactive slice tops and unused dummy tops float in share and transfer. Dummies are copies of the slice
       unit with an idle rf switch tied to vss, so every top brings the same parasitic to s or to b.
     - ``trim`` bench: ``weight_err_lsb`` over codes -31 to +31 with +0 and -0. The mixer run at 3·fLO is
       pending.
   * - 2
     - A single sequencer launching at ph[k+3] leaves 500 ps for 840 ps of slow-corner logic and changes one
       bank 250 ps after its capture.
     - serious
     - Four lanes, one per sampler, each launching its sampler's bits a cycle ahead. The share gate drivers
       latch the bits at the share edge and hold them through transfer.
     - Icarus lane test (``make logic``). Flow slack at slow and fast is pending.
   * - 3
     - A static 4 GHz divider needs 0.43 ns at slow against 250 ps, and a track window closed by a shorter
       clk4g path drifts 170 ps between corners.
     - serious
     - A TSPC first stage in a two-bit twisted ring, and both edges of every phase retimed by clk4g.
     - ``clkgen`` bench: ``f_max_ghz``, ``track_ps`` and ``nonoverlap_ps`` at every corner.
   * - 4
     - A DC calibration level trims the charge-injection offset of each sampler as if it were gain, giving a
       -48 dBc spur after calibration.
     - serious
     - A ±0.2 V square calibration tone whose polarity the IP asks for with cal_tone, and four searches per
       sampler (two comparator orders, two polarities).
     - Not built yet: calibration logic, interleave bench (pending).
   * - 5
     - The model leaves out how the reset samplers pull the source, and reads 0.8 dB low.
     - serious
     - The model tracks from the source through 50 Ω, the pad and R_T with C_S reset each cycle, against the
       pin's Fourier component.
     - Not built yet: model and ``model_cg`` (pending). The mixer bench already refers its gain to the pin.
   * - 6
     - The whole-circuit run is near the 30-minute limit of one bench.
     - serious
     - LO 7 and LO 59 run as two parallel ngspice processes, and each bench's ``minutes`` is set from a
       measured run.
     - The mixer bench prints ``cpu_s_per_ns``. The README gives the measured figure.
   * - 7
     - A trim bench that reads V(s) alone sees a common-mode term from charge injection, and reads 0.13% to
       0.31% a code for one design.
     - serious
     - The trim bench reads V(s) - V(b).
     - ``trim`` bench. ``tests/test_measure.py`` holds a known-ΔC case with a common-mode term.
   * - 8
     - Comparator offset of 6 mV (σ) can saturate a search, and the mean of a search at 0 and one at 63 hides
       it.
     - minor
     - Input devices of at least 3 µm² each, and cal_fail.
     - The comparator's input devices are 3.2 µm². The logic case with ±12 mV is pending with calibration.
   * - 9
     - A 60 MHz IIR corner costs 0.9 dB at the 31.25 MHz IF, not 0.5 dB.
     - minor
     - The gain budget carries -0.9 dB.
     - Mixer bench at fS/128.
   * - 10
     - Under d_cosim the logic draws nothing, so the power figure leaves it out.
     - minor
     - ``power_mw`` adds the logic's power from OpenSTA at the simulated activity, and both parts are printed.
     - Mixer bench: ``power_transistors_mw`` and ``power_logic_mw``.
   * - 11
     - A 48 Ω termination costs 1.1 dB of noise figure for no gain in S11.
     - minor
     - R_T is sized with 1/(fS·C_S) for a 50 Ω input.
     - ``s11`` bench at every corner. The noise figure waits for the model (pending).
   * - R1
     - With no reset on the divider, rst_n can be released in any quarter of the cycle, and lanes that each
       start on their own release run out of order (entries 1, 2, 3, 0, 5, ...), a 79° error at LO 7.
     - serious
     - The release is synchronised once in lane 0's domain and passed on as a start flag, each lane's index
       preset for its known delay.
     - Icarus lane test, with the release in each of the four quarters of the cycle.
   * - R2
     - Lanes clocked by the 200 ps phase pulses can miss clocks after a clock tree, and no check sees pulse
       width.
     - serious
     - Lanes are clocked by lclk0 to lclk3, 1 GHz clocks of 50% duty from the twisted ring, 250 ps apart,
       lclk[k] rising with ph[k], since the share latches close late at slow (doc/notes/lane-bits-in-latch-aperture.md).
       The flow must be given these waveforms and fail on pulse-width violations.
     - clkgen bench (``lclk_skew_ps``). The flow is pending.
   * - R3
     - Calibration that matches each sampler's settled voltage on half B misses a difference in transferred
       charge, so a 2% C_S error leaves a -46 dBc spur.
     - serious
     - To be built with calibration: halves joined, sampler 0 transferred with positive sign and sampler k with
       negative sign, a search for zero output, and the model taking gain from transferred charge.
     - Pending with calibration and the interleave bench.
   * - R4
     - Nothing times the coefficient bits against the share edge that captures them.
     - serious
     - A whole-circuit run at slow found the share latches closing 390 ps after the share pin, after a lane
       launch at the start of transfer. After the windows were retimed, the latches closed about 590 ps after
       the share pin at slow, and a launch at the start of reset came 58 to 74 ps before that closing. Lane k
       now launches on lclk[k] at the start of sampler k's track, 170 ps or more after the closing at every
       corner (doc/notes/lane-bits-in-latch-aperture.md). The drivers' setup and hold window must still become
       output delays in the flow.
     - Lane test checks that no bit moves within 100 ps of its share edge at the pins, and a whole-circuit run
       at slow with the RF at 0 V read the bits' arrival against the closing at every sampler. The flow
       constraint is still open (pending).
   * - R5
     - The user is told no time limit for the calibration tone to follow cal_tone, and a source 110 ns late
       ends a search at code 7 with no flag.
     - serious
     - To be built with calibration: a wait after reset release and after each cal_tone change, and the
       maximum source response time in the port table.
     - Pending with calibration.

Second review
-------------

After the first circuit's CI figures, whole-circuit runs with the gates of all four samplers saved, a
newcomer's run of the README's commands and an independent noise derivation were read against the plan.
The rows below hold what that reading found, the fix, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow the four-stage phase chains shrink the windows until sampler 1's track gate stays below
       0.45 V, and the four sampling edges fall 219 to 277 ps apart.
     - serious
     - Each sampler retimes the phases on clks with clocked pulse stages and latches, and every window runs
       from one clock edge to the next through gates of equal depth (``doc/notes/sampler-window-timing.md``).
     - ``sampler_timing`` bench at every corner: ``smp_window``, ``smp_share_join``, ``smp_sample_lead``,
       ``smp_edges``.
   * - C2
     - At fast the transfer gate is still at 0.27 V when reset reaches 0.68 V, shorting the output.
     - serious
     - The reset start waits a slow inverter and the transfer drivers turn off with wide pull-downs.
     - ``smp_transfer_reset`` (transfer below 20% before reset above 20%) at every corner.
   * - C3
     - The S11 tones stopped at 1.875 GHz and the window opened before the lanes ran; 1.65 pF at fast gives
       -7.71 dB.
     - serious
     - Tones from 62.5 MHz to 1.906 GHz after 9 ns, and C_S cut from 1.21 to 0.94 pF with the slice switches
       scaled (third attempt, ``doc/notes/s11-rf-capacitance.md``).
     - ``s11`` bench at every corner; pending at fast with its figure.
   * - C4
     - The noise figure is about 16 dB with these blocks once S11 is met, 2 dB above the limit.
     - serious
     - None within the specified blocks; the model is to compute it from .noise and record three attempts.
     - Pending with the model (``nf``).
   * - C5
     - The gain budget adds to -7.3 dB against -7.9 dB measured, so a model built on it misses the 0.5 dB
       agreement row.
     - serious
     - The model must name the missing part with a bench figure.
     - Pending with the model (``model_cg``).
   * - C6
     - ``make check`` failed on a fresh machine without pytest, and ``make mixer`` printed nothing for 26
       minutes and ended in an error.
     - minor
     - The Makefile builds its own venv from ``requirements.txt``; the mixer bench reports simulated time as it
       runs and ``make mixer`` ends cleanly when its runs worked.
     - ``.ci/run`` in a fresh clone with an empty HOME.
   * - C7
     - A ``fourier`` that ignores its window start, a table reader that reads a missing column as zeros, and a
       lane slip of one cycle all passed the tests.
     - minor
     - Tests with late windows, reader tests, garbled-code tests, the capture window enforced and unknowns
       watched from the first reset.
     - ``make check``.
   * - C8
     - A sampling edge taken from clk4g through a short path drifts against phase-edge windows by 170 ps from
       fast to slow.
     - serious
     - Every window, the sampling edge included, comes from the same local clock through the same depth, and
       clks follows the phases' depth in the clock generator.
     - ``smp_edges`` and ``smp_sample_lead``; ``clk_phase_after_clks_min`` and ``_max`` in the clkgen bench.
   * - C10
     - With the halves joined one trim code is 160 µV at the comparator, so σ = 2.5 mV is 15 codes.
     - serious
     - A static preamplifier before the latch with 26 µm² inputs (``doc/notes/comparator-length-mismatch.md``).
     - ``cmp_offset`` (σ over 40 seeds at tt and slow) and ``cmp_decide``.
   * - C11
     - A lowered real part does not let 1.6 pF reach -8 dB at 1.9 GHz.
     - minor
     - The pin capacitance is cut instead, with R_T kept at 66 Ω.
     - ``s11`` bench.
   * - C13
     - The share switches leave a constant offset in V(s) - V(b) that the sign swap turns into a fixed tone on
       the IF bin (-15 dBc at LO 59 for 25 mV on the pin), which the gain then reads as signal.
     - serious
     - Gain from two runs with the RF phase inverted, the fixed tone printed on its own, and a 121 µm balance
       device on b sized against the offset (``doc/notes/share-injection-offset.md``).
     - ``fixed_tone_59`` in the mixer bench at every corner, and +0 against -0 in the trim bench.
   * - C14
     - At slow the ring had about 12 ps of clock duty to spare: 2 to 5 mismatch seeds of 24, or clk4g 2 % off
       50 %, stopped it.
     - serious
     - Ring clock duty loop, buffered rails.
     - ``clk_divide_mc``, ``clk_divide_duty_mc``, ``clk_duty_low``, ``clk_duty_high``.
