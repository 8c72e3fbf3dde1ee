Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and reported only faults they could show.
A second set of cases came later from reading the plan against the specification
(S1 to S3), and a third from the first transistor lane (V1 to V11).
The table gives each failing case, its severity, the fix, and the test or run that
covers it. Where that test is not built yet, the case stands on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 7-bit threshold DAC of +/-180 mV clipped the upper threshold at slow_cold
       (vddtx 1.26 V, vdd 1.14 V), where level 3 sits near 236 to 260 mV at the
       slicers, so the threshold landed about 40 mV low.
     - blocks the lane at slow_cold
     - 8-bit signed DAC of at least +/-300 mV with steps of at most 4 mV at every
       corner.
     - ``blocks`` prints ``dac_range_mv`` and ``dac_step_mv`` at every corner;
       ``lane`` prints each threshold's placement error.
   * - R2
     - The calibration switch tied the terminated pad to vref, which pulled the
       filtered vref down and left it settling for about 500 ns.
     - blocks the lane on silicon
     - A series switch from the pad to the line-side gate opens during trim and a
       shunt switch ties the gate to vref behind it.
     - ``vref_cal`` (in ``blocks``) switches cal with the real vref_gen and prints
       ``vref_disturbance_mv``; ``return_loss`` includes the series switch.
   * - R3
     - The sampling point drifted with the two dies' supplies and with receiver
       supply noise, by more than the 40 ps either side of the eye centre over which
       the eye stays above 35 mV.
     - costs a row
     - One differential stage compares clkp with clkn. The eye is measured at each
       slicer's own clock edges.
     - ``lane`` prints ``sampling_offset_ps`` and the eye at the clock edges;
       ``eye_supply_noise`` and ``prbs_supply_noise`` rows.
   * - R4
     - One divider served both demultiplexer phases, so where the race flipped one
       phase moved by a symbol and the word read s2 s1 s4 s3.
     - blocks the lane at any corner where it flips
     - Each demux4 retimes ck2 and ck4 through a latch on its own phase clock.
     - ``demux4`` bench at every corner; ``lane`` compares every symbol in order.
   * - R5
     - Training stopped at the first failed slicer and its time-outs counted on a
       clock that dies with the forwarded clock.
     - blocks good lanes
     - Per-lane status, training continues past a failure, time-outs on the
       register clock.
     - ``logic`` bench: a lane whose calibration cannot succeed among good lanes
       (row ``logic_calibration_fault``) and a dead forwarded clock.
   * - R6
     - vref came from the receiver supply while the levels follow vddtx, so every
       level sat 18 to 23 mV off at slow_cold.
     - costs prbs_corners at slow_cold
     - vref is the filtered common mode of the terminated forwarded-clock pair.
     - ``vref_cal`` prints ``vref_offset_mv``; ``lane`` prints each threshold's
       placement error.
   * - R7
     - The MSB tree drove two predrivers and the LSB tree one, so the MSB edge lagged
       and 1 to 2 transitions passed through level 0 or 3.
     - costs margin
     - A dummy predriver input on the LSB net.
     - ``tx_driver`` prints ``msb_lsb_skew_ps`` and the 1 to 2 transition range.
   * - S1
     - Each lane's dividers followed its own clock buffer while the logic takes all
       16 lanes on one word clock. Released near a clock edge, one lane counts the
       edge and another the next, so their words change 1 to 3 ns apart for good.
     - corrupts words on some resets
     - One divider pair on each die with its reset retimed by ``rst_sync``
       (``tx_clocks`` and ``rx_dividers``), and each lane's demux4 retimes ck2 and
       ck4 on its own phase clock.
     - ``two_lane_reset`` deck (``make two-lane-reset``): two lanes from one
       divider pair of ``tx_clocks`` and two demux4 from ``rx_dividers``, reset
       released at five instants of a clock period.
   * - S2
     - A vref node shared by 16 CTLEs couples them: fifteen lanes rising together
       kick it by over 30 mV, while the bench with one lane shows 2.5 mV.
     - lane errs on real traffic
     - Every lane has its own vref_gen (two rppd and a cap_cmim) from the clock
       pair, and the forwarded clock's termination carries all sixteen.
     - ``rx_clock`` holds the sixteen vref_gen on the clock pair in every lane run
       and in ``vref_cal``. The ``vref_lanes`` deck (``make vref-lanes``) holds
       sixteen receivers on one clock pair and steps fifteen of them from level 0
       to level 3 together: the quiet lane's vref moved 0.13 mV and its CTLE
       output 0.73 mV at typical (0.15 and 0.60 mV at slow), while each switching
       lane's own vref moved 4.1 mV (3.6 mV at slow), on commit 30576de.
   * - S3
     - D sits on the transmit die and tracks its process, while it must match
       delays on the receive die. A slow transmitter with a fast receiver samples
       about 45 ps early, with no adjustment.
     - costs a row
     - The forwarded clock passes a 16-tap delay line (``clk_delay``) whose tap is
       a static setting, chosen by an eye scan in place of training. The receiver's
       clock insertion delay came out at 560 ps, far over the 150 ps budget, so
       the tap also carries the whole clock-path delay.
     - ``clk_delay`` bench at every corner; ``lane`` prints ``clock_tap`` and
       ``sampling_offset_ps``. A lane run with the opposite corner on each die is
       not built yet (pending).
   * - V1
     - At typical 4 of 127 symbols were wrong while every inner eye was open at the
       slicers' clock crossings. The slicers decide 30 to 95 ps after the crossing,
       where the eye is another.
     - blocks prbs_typical
     - The slicer bench measures the aperture delay at every corner, and the lane
       reads its eye, its sampling offset and each threshold at the crossing plus
       that delay. The model samples there too.
     - ``blocks`` prints ``slicer_aperture_ps`` at every corner; ``lane`` prints
       ``inner_eye_mv``, ``sampling_offset_ps`` and ``threshold_error_*`` at the
       aperture, and each slicer's errors against the level sent
       (``slicer_errors_*``); row ``prbs_typical``.
   * - V2
     - The CTLE peaked at 0.5 GHz with a DC gain of 1.03, which left long
       post-cursors and an eye no better than at the line.
     - costs every eye row
     - Two cascaded source-degenerated stages with common-mode feedback on the tail
       bias, sized on a linear eye estimate for the smallest eye over +/-40 ps.
     - Project rows ``ctle_peak_window``, ``ctle_dc_gain`` and ``ctle_linearity``
       at every corner and ``model_window_eye`` (the model's smallest eye over
       +/-40 ps) at the slow corners; rows ``ctle_peaking`` and ``eye_slow``.
   * - V3
     - The receiver clock path was 563 to 903 ps long and moved 111 ps with 60 mVpp
       on its supply.
     - costs eye_supply_noise, prbs_supply_noise
     - CML receiver and spine, one CML-to-CMOS converter per phase at the slicers
       and a separate demultiplexer clock buffer (``demux_buf``). The current-mode
       stages and the converters take their bias from a beta-multiplier reference
       with a start-up device, so the bias no longer follows the supply. The path
       is still about three times its 150 ps budget at the slow corners.
     - ``clk_rx`` prints ``clock_insertion_ps`` and ``clock_jitter_pp_ps``; project
       rows ``clock_insertion`` (pending) and ``clock_supply_jitter`` at both slow
       corners, the latter from the lane bench's own runs with 60 mVpp.
   * - V4
     - The launch delay stepped 64 ps at typical and 98 ps at slow.
     - costs every eye row
     - Not repaired yet. Three reworks are recorded in the design notes. The third,
       a 64-tap line with a Gray-ordered coarse tree and switched MIM fine loads,
       met the steps in its sweep bench, but with a static select in the transmit
       clock lane one select flop did not load and tap 16 sat 259 ps from its
       bench delay at slow, so the 16-tap line stays.
     - ``clk_delay`` prints ``dly_range_ps`` and ``dly_step_ps``; project rows
       ``launch_delay_range`` and ``launch_delay_step`` (pending).
   * - V5
     - The slicer kept its last decision (3.25 mV), did not resolve 1 mV within the
       cycle, and its DAC was not monotonic at slow_cold.
     - costs margin and slicer_offset
     - Both stages are reset and equalised every cycle, the output latch no longer
       loads the comparator, and the DAC bench starts each run from a known state.
       The input pair and the threshold pair each have their own half of the tail
       switch, joined while the clock is low, because a shared tail made the
       threshold at a large code follow the input common mode (the lowest slicers'
       errors at slow, found by replaying the lane's saved inputs into one slicer
       with ``scripts/slicer_replay.py``).
     - Project rows ``slicer_memory``, ``slicer_decision_time``, ``dac_monotonic``,
       ``dac_range`` and ``dac_step``; row ``slicer_offset`` from ``slicer_trim``.
       The DAC rows come from the ``dac`` deck bench (the threshold DAC deck alone),
       which the planted fault ``dac_leg_length`` (one ladder leg at the wrong length)
       reruns at the four corners; on a patched copy at typical it gave
       ``dac_monotonic`` 0 and a largest step of 82.9 mV.
   * - V6
     - A lane bench at one corner took 30 to 45 CPU minutes.
     - blocks CI within its limit
     - One lane transient per corner with the tap and codes that training found on
       the model (the eye scan is the ``eye-scan`` make target). demux4 fell from
       170 to 88 MOS and the slicer from 119 to 104 devices.
     - ``lane`` prints ``lane_cpu_s``, ``block_cpu_s``, ``bench_cpu_s`` and
       ``bits_simulated``; the README gives them. The 15-minute aim is not met: in
       the sign-off run of commit b17d752 a lane bench took 2049 to 2440 CPU seconds,
       1529 to 1885 of them in the lane transient and its training, after the block
       decks were cut from about 860 to 500 CPU seconds a lane bench (pending
       ``lane_cpu_budget``). That whole sign-off run took 52.7 minutes on 8 cores.
   * - V7
     - At slow_cold the lane's slicer clocks did not start, because the clock
       receiver's rest state hung on a ratioed pull-up.
     - blocks prbs_corners at slow_cold
     - The CML receiver has no ratioed rest state. Its bench drives it from the
       transmit clock lane's SST units through the package clock channel, from a
       dead clock.
     - ``clk_rx`` prints ``clock_startup_cycles`` and the duty of both phases at
       every corner (project row ``clock_start``); rows ``prbs_corners`` and
       ``prbs_length`` at slow_cold.
   * - V8
     - One lane stuck high failed the phase search for all sixteen, and a lane with
       an open bump locked on the all-zero state and passed.
     - blocks good lanes; ships a dead lane
     - Each lane is judged on its own at every tap and a lane with no error-free tap
       is dropped. Lock refuses the all-zero state, and more than 7 equal MSBs in a
       row is loss of signal.
     - ``logic`` bench cases with one lane held at level 3 and one at level 0 among
       good lanes (row ``logic_bench``).
   * - V9
     - The launch delay is CMOS delay that nothing on the data side matches, so the
       sampling point drifts with temperature and vddtx after training.
     - costs eye rows after temperature moves
     - The phase search keeps the earliest window. The datasheet gives the drift
       (about 0.18 ps per degree at ss, 13 ps per 10 mV of vddtx) and the
       retraining rule.
     - ``make train-cold-run-hot`` (both runs on commit 0ca9e20): trained at -40 C and run at 125 C, 2 of 127 symbols wrong at
       the marginal lowest slicers; trained at 125 C and run at -40 C, none.
   * - V10
     - A tap change at an arbitrary instant put a runt on the forwarded clock.
     - blocks training on silicon
     - The training logic steps one tap at a time, counts after a settling time and
       resets the receive dividers after the search. The delay line's retimed
       select is not built (see V4).
     - ``logic`` bench case that adds a clock cycle at a tap change; the delay
       line's runt check is pending with V4.
   * - V11
     - The model's CTLE was linear while the transistors compress the outer levels.
     - costs model_agreement and ami_agreement
     - The model and the AMI model apply the CTLE's static curve at the four line
       levels ahead of its linear filter.
     - ``blocks`` prints ``model_ctle_level0_mv`` to ``model_ctle_level3_mv``
       beside ``ctle_levels.txt``; ``lane`` prints ``model_error_pct`` and
       ``ami_error_pct``. The planted fault ``ctle_degeneration_cap_shorted``
       shorts the first stage's degeneration capacitor and fails the model's row
       ``model_window_eye``: 29.5 mV against 35 at slow, with the peaking at
       1.9 dB (``blocks`` at slow on a patched copy of commit 5332b52).
