Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and reported only faults they could show
(R1 to R7). A second set of cases came later from reading the plan against the
specification (S1 to S3). The second review followed the first transistor lane (V1 to
V11), and the third the lane trained on the model (W1 to W18). For the third, the block
benches were rerun at slow with the input common mode moved and with estimated layout
loads, a slow lane bench was repeated, one slicer was replayed on its saved inputs, and
the logic ran in Icarus with added cases. The fourth followed the drawn CTLE and the
current-source slicer (X1 to X19). Its sign-off run was repeated in a fresh clone, a slow
lane with the supply noise was repeated and slicer b2 replayed on its saved inputs with
parts of its supply and clock held, the slicer decks were run at slow_cold and at 1.14 and
1.26 V, the CTLE's full and merged extractions were compared, the logic ran in eleven
further cases and through yosys, and the kit's stock OpenROAD flow was tried on the logic.
X14 to X18 came from reading the revised plan.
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
     - ``make train-cold-run-hot`` (both runs on commit 0ca9e20): trained at -40 C
       and run at 125 C, 2 of 127 symbols wrong at the marginal lowest slicers;
       trained at 125 C and run at -40 C, none.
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
   * - W1
     - At slow one of 127 symbols was wrong. Slicer a0 at code -44 read a level-0 symbol
       as 1 while its input sat 24 to 26 mV below the threshold placed at -124 mV, in a
       50 mV inner eye. One slicer replayed on the lane's saved inputs and clock made the
       same error, and made none with the common mode held constant at 0.25, 0.275,
       0.3035 or 0.33 V and the differential as recorded. The CTLE's output common mode
       moves about 15 mV with the data around each sample and rises about 50 mV during
       each integration from the kickback of a phase's three slicers, while the DAC and
       timing benches drove one slicer at a fixed 0.275 V.
     - blocks prbs_corners and prbs_supply_noise at slow
     - The threshold must not move with the input common mode, neither with its level nor
       with its movement from data and kickback. The slicer benches drive the three
       slicers of one phase from the CTLE of their corner, so the model's threshold map
       is the lane's.
     - ``make slicer-replay`` replays slicers a0 and b0 of a lane run with the common mode
       as recorded and held constant. ``slicer_dac`` runs behind the CTLE. Rows
       ``prbs_corners`` and ``prbs_supply_noise`` at slow.
   * - W2
     - ``slicer_dac`` and ``slicer_timing`` held the slicer inputs at 0.275 V at every
       corner, while the CTLE's output common mode is 0.305 V at slow, 0.216 V at
       slow_cold and 0.318 V at slow_passives_fast. The threshold's gain moved 7.5 % for
       +30 mV (6.9 mV at code -45, nothing at code 0), because the threshold gates sit at
       a fixed 0.23 vdd. A lane trained cold and run hot sees about 89 mV of common-mode
       drift, about 20 mV of threshold at code -44.
     - costs prbs_corners and the retraining interval
     - As W1. A reference that follows a replica of the CTLE's output leg would track the
       level but not the movement, and the DACs' ladders would draw DC current from it
       (W16).
     - Project row ``threshold_common_mode`` (``dac.dac_cm_move_mv``, the outer
       threshold's move with the common mode 30 mV either side of the corner's CTLE
       common mode, at most 2 mV at every corner). ``make train-cold-run-hot``.
   * - W3
     - With exactly one wrong decision, the lane's threshold fit returned the midpoint of
       the interval with no disagreement and reported it from the eye centre, so the
       38 mV by which a0's decisions sat below its threshold was not a measurement.
     - misleads diagnosis
     - The lane prints the bracket that the decisions allow (the highest sample read low
       and the lowest read high) against the placed threshold, and says when the
       decisions do not bound it.
     - Tests of the lane's threshold bracket in ``tests/test_lane.py`` with one, two and
       no wrong decisions, in both orders.
   * - W4
     - The CTLE peaked 5.34 dB at slow with 5 fF of wire on every node. With loads
       estimated from its device sizes (40 and 35 fF on the sources, 15 fF on each
       first-stage output and output) it gave 4.99 dB and a peak at 0.76 GHz. At
       fast_hot_low its DC gain was 1.09 to 1.13 and its saturation margin 50.8 mV
       against 50 mV, because the common-mode feedback takes current from every pair.
     - blocks ctle_peaking on the extracted netlist
     - Wire loads from the block's floorplan before it is drawn, sizes for at least 5 dB
       with them at the slow corners, and common-mode feedback on the first stage's tails
       alone.
     - The CTLE's own row ``ctle_extracted_peaking`` in ``signoff/ctle.toml`` on the
       extracted netlist at slow and slow_cold. Every bench of the lane's configuration,
       the lane among them, simulates the extraction with its parallel fingers merged
       (``make extract``), and the rows ``ctle_peak_window``, ``ctle_dc_gain`` and
       ``ctle_linearity`` read it at every corner. ``make ctle-corners`` runs it at the
       crossed corners, where the DC gain at fast_hot_low stays at 1.10 (pending
       ``crossed_corner_lane``).
   * - W5
     - The 64-tap launch delay stepped 26 ps at slow in its bench but failed in the lane.
       A select flop is written through three 0.3 um PMOS in series against an always-on
       keeper, so its master reached only 0.63 V at typical, and codes whose Gray bit
       passes as a complement (16 and 32) never loaded. The bench counted upward, so no
       flop had to change that bit, and it loaded the line with 25 fF where the lane has
       8 fF, about 6 ps of tap error.
     - blocks launch_delay_step and launch_delay_glitch
     - A tap changes only behind a glitch-free gate that stops the forwarded clock, so the
       select is static and needs no flops. The bench loads the line as the lane does.
     - Not built yet. Pending rows ``launch_delay_step`` and ``launch_delay_glitch``, and
       the new row ``launch_delay_gate`` for the gated tap change (W17).
   * - W6
     - The 150 ps budget of the receiver clock path was set before the path was built. A
       stage count of the built path at slow gives 420 ps (5 ps of pad, 24 ps of
       followers, 122 ps in three current-mode stages, 95 ps of spine and its driver,
       39 ps of converter and 139 ps of slicer clock driver), and about 250 to 300 ps is
       the floor of this topology. What holds the sampling point is the drift, the move
       with supply, the ckA to ckB skew (-9.5 ps at slow, -17.2 ps at
       slow_passives_fast) and the duty (55 to 64 % at slow, 72.5 % at
       slow_passives_fast), and none of them was held. Each phase has its own biased
       converter although ckB is the inverse of ckA.
     - costs margin and clock_path_share
     - The insertion row stays unmet, with this analysis as its reason. Drift,
       static-supply sensitivity, skew and duty get budgets, and one differential
       converter per lane drives both phases.
     - Not built yet. Pending rows ``clock_insertion`` and ``clock_path_share``, and the
       new row ``clock_path_rows`` for the drift, skew and duty from ``clk_rx`` at every
       corner.
   * - W7
     - The training engine waited in SEARCH_BEGIN for a pending host read of the transmit
       registers and reloaded its timer every cycle. With a read that was never
       answered, training was still busy after 200,000 register cycles, where a whole
       training takes 93,400.
     - blocks training with no time-out
     - Every wait is bounded. The timer is loaded once on entry, and a host remote read
       has its own time-out that clears the pending flag and returns an error value.
     - ``logic`` bench case with a transmit register read left unanswered, which must end
       in DONE or a flagged time-out within the step's limit.
   * - W8
     - The logic bench checked the received words only by the PRBS7 recurrence, which all
       zeros satisfy. A copy of the RTL whose gearbox drives zeros passed every check.
     - the logic bench cannot fail on the 2:1 stage
     - The bench compares rx_data with the sent sequence and refuses the all-zero state
       and runs of more than 7 equal MSBs.
     - ``make gearbox-zero-fault`` applies a deliberate test-bug patch that zeroes the
       gearbox output to a copy, and the logic bench must fail on it.
   * - W9
     - The gearbox captured the 250 MHz word on the 125 MHz clock at the edge on which the
       word changes, and the two clocks come from different divider outputs. It worked
       in the bench only because half_clock rose one delta cycle after word_clock.
     - corrupts words on silicon
     - The 125 MHz load is an enable in the 250 MHz word-clock domain, from a toggle that
       the divider reset clears.
     - ``logic`` bench with half_clock 200 ps early and 200 ps late. The flow's hold rows
       (pending with the flow).
   * - W10
     - The AMI row was computed on the Python model's own line waveform, sampling
       instants and thresholds, so it differed from the model row by 0.007 mV and could
       not disagree with it.
     - ami_agreement cannot fail
     - AMI_Init takes the channel impulse from the measured S21 by inverse FFT with the
       two neighbours' rows, AMI_GetWave runs on a waveform built outside the Python
       model, and the AMI model's own decisions are compared with the lane's saved
       slicer decisions as well as its eye.
     - Not built yet. ``ami_agreement`` from its own path at every corner, with tests of
       the shared object on a known channel (pending).
   * - W11
     - The simulator settings study rejected settings for moves of 0.5 to 1 mV that lie
       inside the lane's own numerical noise (the same equations with merged parallel
       copies moved the CTLE output by 0.22 mV at sampled instants and 0.95 mV on
       edges), while trtol 14 cut the transient by 17 %. The transient ran 24 symbols
       past the pattern for a latency of 10 to 12. The bench script started three
       ngspice runs under the one core that signoff gives a bench, and the logic bench
       six vvp runs, so the CPU figures were taken oversubscribed, and a deck was stopped
       after 3,600 s of wall time while the lane took 1,745 CPU s at fast.
     - lane_cpu_budget, CI time and a time-out hazard
     - Settings are judged against a reference lane run with a 5 ps step limit and tight
       tolerances. The tail follows the measured latency with a margin. Decks run as
       many at once as the cores that signoff gives, and a deck is limited by CPU time.
     - The deck runner limits each ngspice run to a CPU time sized for its deck (8,000 s
       for the lane, 1,800 s for a block deck) and fails with the limit named, with no
       wall-clock timer (``tests/test_spice.py``). The bench script runs as many decks at
       once as ``OMP_NUM_THREADS``, which signoff sets to the bench's cores, or else the
       machine's cores (``tests/test_bench.py``), and the logic bench does the same
       (``tests/test_logic_bench.py``). The sign-off configuration sets no job count, so
       the blocks and lane benches run one deck at a time, each simulating every deck it
       reads, and the logic bench runs one simulation at a
       time with its training cases in Verilator (108 to 141 CPU s against 1,335 in
       Icarus). ``make reference-lane`` runs the lane at typical with a 5 ps step limit,
       reltol 1e-4 and trtol 1, and ``scripts/bench.py compare`` gives each run's error
       against it, with the deck's own error as the bar (``tests/test_reference.py``).
       trtol 10, 14 and 20 and looser absolute tolerances each exceeded the bar on 5 to
       10 figures, so the deck keeps its settings (design notes, "Reference lane and the
       latency tail"). The tail holds the pattern and 17 symbols of latency search in 18
       words, and a best latency on the last one searched fails the run
       (``tests/test_lane.py``). The lane's CPU time stays pending with
       ``lane_cpu_budget``.
   * - W12
     - The stretch row read -0.95 mV at 1e-12 over 16 lanes at slow_cold. Split by
       assumption, random-data ISI and crosstalk give 3.55 mV, noise takes 2.6 mV, and
       lane spread and half a tap step the rest. Without the crosstalk it is 36.2 mV. The
       peak distortion from both neighbours is 44 mV after the CTLE's peaking, against
       97.5 mV of ISI, so no cut in noise or jitter reaches 15 mV.
     - stretch row
     - A model study of what brings the crosstalk down at the sampling instant (CTLE
       bandwidth above Nyquist, transmit edge rate, neighbour timing), with the chosen
       design carried into the circuits.
     - Not built yet. The stretch row ``eye_1e12_16_lanes`` with its split printed.
   * - W13
     - The design notes, this review, the datasheet and the logic reference cited run
       folders under a machine path in about 59 places, some named after a role, which
       no clone has. The model reference's results contradicted the README (a slow model
       error of 24.0 % against 7.2 %).
     - quality
     - Runs are named by bench, corner and commit. The model reference's results come
       from the README's sign-off run.
     - A reading of the documents. Every run is named by its bench, corner and commit, or
       as a variant of a commit or a run before it where the change was not committed.
       The model reference's results are those of the sign-off run of commit b17d752,
       and its older figures are in the design notes.
   * - W14
     - One tap serves both phases, so the spacing of phase A's and phase B's sampling
       instants is the clock's high time at the receive pads plus the ckA to ckB skew,
       and no row held either. After a dead start at slow the high time grows from
       423 ps (cycle 2) to 472 ps (cycle 26) as the channel's skin branch settles
       (about 20 ns). The search centres the two phases' common window, so each phase
       sits half the spacing error off its own centre, about 19 ps at slow. A tap change
       that stops the clock restarts this transient.
     - costs margin on every eye row
     - The spacing is held within 10 ps of the data's even and odd spacing, settled, and
       is a term of the sampling budget. Each count starts at least 100 ns after a
       restart. The lane prints the sampling offset of each phase.
     - Not built yet. The settled spacing from ``clk_rx`` at every corner in the new row
       ``clock_path_rows``, and ``sampling_offset_ps`` of each phase from the lane.
   * - W15
     - The clock path moves 0.20 to 0.30 ps per mV of vdd (12.1 and 18.3 ps for 60 mVpp
       at slow and slow_cold), mostly in the slicer clock driver, at DC as at 125 MHz.
       Trained at 1.14 V and run at 1.26 V, the sampling point moves 24 to 37 ps, and the
       retraining rule named temperature and vddtx but not vdd.
     - costs margin after training
     - The move over the static vdd range is printed and vdd joins the retraining rule. A
       filtered local rail for the slicer clock drivers is the way to shrink it.
     - Not built yet. ``clk_rx`` at 1.14 and 1.26 V at slow in the new row
       ``clock_path_rows``, and the datasheet's retraining rule.
   * - W16
     - A threshold reference taken from a replica with a few kilohms of output resistance
       would carry the DC current of twelve DAC ladders, -21 to +52 uA across 0.2 to
       0.35 V of common mode and +/-5 % vdd, which is -63 to +155 mV on 3 kohm. A bench
       that fed the reference from an ideal source would never show it.
     - would move the outer thresholds by up to 30 mV
     - A DAC that draws DC current from a shared reference must not move it, and the
       slicer benches take everything from the CTLE instance, not from sources.
     - ``slicer_dac`` behind the CTLE at every corner, with all six codes at both ends.
   * - W17
     - With the tap changed behind a clock gate, a host write of the tap after DONE stops
       the forwarded clock for four or more cycles. Every lane loses eight or more
       symbols, the word boundary moves where the gap is not a multiple of 8 cycles, and
       the status still reads DONE.
     - silent data loss in mission mode
     - The tap register takes writes only during the search. A tap change outside
       training clears DONE and is followed by a divider reset and relock, the gate's
       closed time is a whole multiple of 8 ck90 cycles, and the logic waits for the
       gate's stopped acknowledgement before it changes the select.
     - Not built yet. The new row ``launch_delay_gate``, with a ``logic`` bench case that
       writes the tap after DONE (DONE cleared, retrained, no word slip).
   * - W18
     - The model needs each slicer's aperture and threshold at the code it holds during
       training, but that code is what training searches for, and the aperture moves
       -5 to +14 ps between code 0 and code -45 over the four corners.
     - costs up to 7 mV at the outer slicers
     - The slicer bench measures threshold and aperture on a grid of codes at the corner's
       CTLE common mode, the model interpolates at its current code, and the lane prints
       the aperture at each trained code.
     - ``slicer_timing`` prints its grid of codes, and the lane prints
       ``slicer_aperture_*`` at the trained codes.
   * - X1
     - At slow with 60 mVpp on the receiver supply the lane read slicer b2's level-3
       symbol low with its input 29.7 mV above the placed threshold. A replay of b2 with
       its supply and clock as recorded gave the lane's 63 decisions exactly, and with
       the supply held at its mean it decided right. Phase B's slicer clock is high
       647 ps of 1000 and its falling edge moves 6.5 ps per 10 mV, and the outputs, which
       reset only after the integrating nodes, start the next decision 56 to 100 mV
       apart. Decision memory read 0.6 mV with the bench's clean pulse and 6.4 to
       10.8 mV with the lane's phase B clock.
     - blocks prbs_supply_noise
     - The integrating and output nodes reset completely within the low phase of the
       lane's own slicer clock, the slicer clock's duty is held within 45 to 55 %, and
       memory is measured with the lane's clock shape and under the ripple.
     - Not built yet. ``slicer_timing`` clocked by ``clk_rx`` and ``clk_buf`` at its
       corner, memory at slow and slow_cold with and without 60 mVpp, and the replay
       target on an erring slicer with its supply as recorded and held
       (``slicer_lane_clock``), then ``slicer_memory`` and ``prbs_supply_noise`` (both
       pending with their best figures).
   * - X2
     - The threshold DAC's ladders and level shift hang on vdd. Over 1.14 to 1.26 V at
       slow, codes +/-48 move 10 to 16 mV and +/-96 move 25 to 30 mV, and 60 mVpp at
       125 MHz moves the threshold 2.4 mVpp at code 0 and 6.2 to 6.6 mVpp at +/-96.
     - costs margin after training, and part of X1
     - The ladders and their level shift hang on a reference that follows the received
       swing and not vdd, both by the same supply path.
     - Not built yet. ``slicer_dac`` at 1.14 and 1.26 V and with the ripple, held by
       project rows of at most 3 mV static and 1 mVpp under the ripple at the grid's
       outer codes (``slicer_threshold_supply``).
   * - X3
     - At slow_cold a 1 mV input reaches the set-reset stage 534 to 540 ps after the
       clock edge, after the clock has fallen. At 0.7 mV or less the output latch keeps
       the previous decision, and at 0.8 to 0.9 mV q sits between rails at the
       demultiplexer's edge. The DAC and timing benches disagree by 11.3 mV at code 0.
     - metastable input to the decoder and demultiplexer
     - More first-stage gain, a regenerative output stage, and q judged at the
       demultiplexer's sampling edge.
     - Not built yet. ``slicer_timing`` prints the smallest input that gives a full-level
       q at the demultiplexer's edge at slow_cold and both benches' code-0 thresholds
       (``slicer_resolution``), and ``slicer_decision_time`` (pending with its best
       figure).
   * - X4
     - The slicer's current sources are in triode at slow, so the input pair's current
       falls from 75 to 53.5 uA as the common mode rises 0.2 to 0.4 V, and codes +/-96
       move 2.94 mV for 30 mV of common mode. Six slicers draw 2.1 to 4.2 mW a lane
       against 2 mW.
     - common-mode independence at slow, and energy
     - Every source saturated by 50 mV at the slow corners, the common-mode row read at
       the grid's outer codes, and the slicer current within 2 mW a lane at typical.
     - Not built yet (``slicer_current``).
   * - X5
     - With the transmitter stopped, the receive checker reported 0 bit and 0 symbol
       errors in PRBS7, PRBS15 and PRBS31. Unlocked, it predicted zeros from zeros, and
       its lock and loss outputs were unused.
     - a dead lane reads clean
     - Errors count only while locked. Unlocked, loss of signal or a stopped transmitter
       reads as errors at full count and a status flag.
     - ``logic`` bench case ``stopped_transmit``: 16,384 bit and 8,192 symbol errors
       with the flags set in PRBS7, PRBS15 and PRBS31 (logic bench on commit dfcc5c6).
   * - X6
     - A measurement aborted by its time-out while the word clock was stopped left its
       request to be raised again once the acknowledge fell, which the stopped domain
       never sampled. The next measurement on a clean link returned the old count
       (1,628 bit errors).
     - stale counts after a clock stop
     - The word domain acknowledges the abort.
     - ``logic`` bench case ``clock_stop``: the stopped count times out at 65,535, and
       the next measurement counts 0 errors over 436 cycles (logic bench on commit
       dfcc5c6).
   * - X7
     - A transmit register answer carried no address. An answer 34 cycles late was taken
       by the next read, and at 33 to 40 cycles a late answer set the launch tap to 62.
       Any host read stalled the search and adaptation, and back-to-back status reads
       across the start of the search failed the slice.
     - wrong tap, and a host can fail training
     - Answers carry their address and late answers are dropped. Only reads that need
       the sequencer's bus wait for it.
     - ``logic`` bench cases ``late_answer`` (an answer 34 cycles late reads 0xDEAD, and
       the second read gets its own answer) and ``status_reads`` (a status read on every
       register cycle of training, with the same tap) on commit dfcc5c6.
   * - X8
     - One word-clock pulse missed by the 125 MHz divider stage mispaired every
       following word with no flag. Only the divider reset set the pairing.
     - silent word corruption
     - The gearbox checks its pairing against the half clock at every word and realigns
       with a flag.
     - ``logic`` bench case ``half_miss``: the flag is set and none of 2,000 words after
       it is mispaired (logic bench on commit dfcc5c6).
   * - X9
     - The blocks, lane and DAC benches shared their block decks through a run cache,
       and the lane's CPU row counted runs that another bench made.
     - benches shared results, and the lane's cost was hidden
     - No cache. Each bench runs the decks it reads, and the lane runs only the decks its
       model and training need.
     - The cache and its module are gone, and no file reads or writes a cache of
       simulation results. ``lane_cpu_budget`` is read on the lane's own runs.
   * - X10
     - The sign-off run took 8,300 CPU s on one machine and about 13,700 on a slower
       one, so a 2-core machine would not finish CI in its time once the cache is gone
       and the flow is added.
     - CI would not finish
     - The sign-off run within 12,000 CPU s on the machine that runs it, printed by
       ``.ci/run``.
     - ``.ci/run`` prints the sign-off run's wall time and CPU seconds with its children
       (``scripts/timed.py``, ``tests/test_timed.py``), and ``lane_cpu_budget`` keeps its
       row while the total is above 12,000 s.
   * - X11
     - The layout script was a general netlist-driven placer and router whose track
       order put every p net above every n net and the MIM bottom plates on one side
       (outp 20.6 against outn 19.5 fF, srcp 78.6 against srcn 76.0 fF). Pairs were ABBA
       in one orientation with no dummies.
     - matching
     - A script for this block alone with hand-set placement, mirrored routes, dummies,
       and Cs and Cs2 as two cross-connected halves.
     - Not built yet. The extracted capacitances of each differential pair of nets
       within 2 % and a fixed-seed mismatch run of ``ctle_ac`` (``ctle_layout_script``).
   * - X12
     - The layout fault moved a via stack off its pad, which DRC and LVS also catch.
       Nothing compared the merged extraction with the full one net by net, and a merge
       that kept 51 % of every capacitor moved peaking at slow to 5.76 dB.
     - weak fault, and an unguarded reduction
     - A layout fault that passes DRC and LVS and moves the extracted peaking, and a
       merge that fails when a net pair's capacitance or a net's junction totals differ
       from the full extraction by more than 0.1 %.
     - Not built yet (``ctle_layout_script``).
   * - X13
     - The README's eyes came from a run before the current slicer and the drawn CTLE,
       and the design notes ran to 3,126 lines of history.
     - documents
     - Eyes from the sign-off run that the README names, and design notes as short
       notes, one for each failure with its cause and fix.
     - Not built yet (``documents``).
   * - X14
     - The only reference on this die that ignores vdd is a beta multiplier, about
       0.27 %/K, which would move the outer thresholds 14 mV between 25 and 65 C. vref
       follows the right quantities, but twelve ladders would move it 63 to 156 mV.
     - costs the outer eyes after training
     - The ladders hang on a buffered multiple of vref, with its own bench for the load
       step and the ripple, and its current counts in the slicer budget.
     - Not built yet. The buffer's bench, ``slicer_dac`` over supply and temperature and
       train-cold-run-hot (``slicer_threshold_supply``).
   * - X15
     - The slicer clock driver rises on a tail-limited fall and falls on a mirror's rise,
       46.8 to 53.2 % high at fast and 54.8 to 65.6 % at the slow corners. At 63.2 % high
       at slow_cold the low phase is 368 ps, 82 ps short of a complete reset.
     - the duty, reset and decision rows cannot all hold
     - A slicer clock that rises on its own phase's converter and falls on the other
       phase's, so its duty is the A-to-B spacing.
     - Not built yet. The duty row at every corner (``clock_path_rows``) and memory with
       the lane's clock (``slicer_lane_clock``).
   * - X16
     - Six lane transients took 7,521 CPU s on the slower machine, and with each lane's
       own block runs the sign-off run would need 21,000 to 27,000 CPU s there.
     - CI on a 2-core machine
     - The lane transient comes down towards 1 CPU s a bit, and the block decks that
       the lane runs are cut to what the model reads.
     - The sign-off run's CPU total printed by ``.ci/run``, the lane's own block CPU
       printed by the lane bench, and ``lane_cpu_budget``.
   * - X17
     - Format Corner holds exactly three values and cannot wrap a Table, yet the
       thresholds, the CTLE curve, the slicer offsets and apertures are Tables and the
       AMI row is held at four corners.
     - the shipped model unchecked
     - A corner parameter that lists the four sign-off corners, the AMI row on the
       committed files, and each run's fitted values printed against them.
     - Not built yet (``ami_own_path``).
   * - X18
     - The MSB streams of PRBS15 and PRBS31 hold runs of 15 and 31 equal bits, so a loss
       rule of more than 7 failed a clean link in those patterns. During adaptation a
       middle slicer parked on a level's median misread half that level's symbols, and
       the checker did not relock.
     - check mode failed in PRBS15 and PRBS31, and adaptation was biased
     - Loss of signal by the pattern's longest run. Once locked, the checker's generator
       runs free and adaptation takes its expected levels from it.
     - ``logic`` bench cases ``prbs15`` and ``prbs31``: adaptation and check mode on a
       clean link with 0 bit and 0 symbol errors (logic bench on commit dfcc5c6).
   * - X19
     - A trial of the stock flow missed setup at the slow Liberty corner (1.08 V, 125 C)
       by 1.63 ns on elam_rx's 4 ns word clock, from the checker through the error
       counters (24 cells) and through the lock logic (21 cells).
     - flow_setup_slow
     - A register between the checker's errors and the counters, and between the word
       count and its saturating add, so the count arrives one word later.
     - The five ``flow`` rows.
