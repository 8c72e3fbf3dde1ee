Model and AMI model
===================

The model in ``model/`` predicts the slicer inputs of one lane from the channel deck and
the block benches at one corner. It runs the 127-symbol pattern with both neighbours for
the comparison with the transistor lane, predicts the launch-delay tap and the six
thresholds, builds the statistical eye of 16 lanes and writes the logic bench's table.
The AMI model in ``ami/`` is the same receiver equaliser and slicers in C++, loaded by
pyibis-ami. Every figure of the model is a model estimate, never a transistor result.

Channel
-------

The channel deck's .ac run gives the victim's S21 and the far-end crosstalk of each
neighbour between 50 ohm ports, from 10 MHz to 10 GHz. A share of the smallest phase
delay in the band, :math:`\tau`, is taken out, the rest is fitted with scikit-rf's
vector fit (eight complex pole pairs, no constant term), and :math:`\tau` is put back
as a pure delay:

.. math::

   S_{21}(s) = e^{-s\tau} \sum_k \frac{r_k}{s - p_k}

The share is 0.4, 0.5 or 0.6, whichever gives the closest pulse. With all of the delay
taken out, the remainder's phase turns quickly near the ladder's cut-off and the fit
needs poles that blow up above 10 GHz. The crosstalk responses are fitted with the
victim's delay.

The pulse response of the fit, for one unit interval with 30 ps edges, is computed from
the poles and residues in closed form and compared with an inverse FFT of the measured
S21. It is also compared with the deck's own transient pulse. For SPICE, the fit is
written as scikit-rf's equivalent subcircuit with a lossless T line (``rel=10``) of
delay :math:`\tau` behind it (``channel_fit.sp`` in the run's model folder).

CTLE
----

The CTLE is a source-degenerated pair. Its small-signal response is

.. math::

   H(s) = A_0 \frac{1 + s/\omega_z}{(1 + s/\omega_{p1})(1 + s/\omega_{p2})},
   \quad \omega_z = \frac{1}{R_s C_s},
   \quad \omega_{p1} = \frac{1 + g_m R_s/2}{R_s C_s},
   \quad \omega_{p2} = \frac{1}{R_L C_L},
   \quad A_0 = \frac{g_m R_L}{1 + g_m R_s/2}

:math:`A_0`, :math:`\omega_z`, :math:`1 + g_m R_s/2` and :math:`\omega_{p2}` are fitted
to the CTLE bench's .ac data from 1 MHz to 4 GHz in log magnitude and phase, with a
pure delay for the poles beyond the band. The large signal goes through the static curve
first. The CTLE bench sweeps the line at the pad core with vref at its bench value and
writes the differential output (``ctle_levels.txt``, columns named by the deck's
``wrdata`` line). The model applies that curve to the line voltage, with the curve moved
by the difference between the lane's vref and the bench's, and then applies
:math:`H(s)/A_0`. The output's half-way crossing for the CTLE bench's step is set to
``ctle_delay_ps`` by a pure delay, because the transistor step is slower than the .ac
response suggests.

Levels, reference and termination
---------------------------------

The driver levels ``level0_mv`` to ``level3_mv`` are measured into 50 ohm, which is the
incident wave of the channel's S21. The receiver's input resistance at 10 MHz from the
return-loss run, :math:`R_t`, scales the received wave by :math:`2R_t/(R_t + 50)`, the
first-order effect of a termination away from 50 ohm. vref is the clock receiver bench's
``clock_vref_mv``, the lane's own vref filter behind the transmit clock lane's SST units and
the package clock channel, so the model takes

.. math::

   v_{ref,rx} = \mathtt{clock\_vref\_mv}

The vref bench, which drives the clock pair from an ideal source, put it 10 mV lower at
typical, and thresholds trained on that sat 13 to 37 mV off in the lane.

The CTLE's own offset is the static curve at :math:`v_{ref,rx}`. The blocks runs simulate
no mismatch, so a slicer has no offset beyond its threshold at code 0 at a corner, and
mismatch enters through the lanes' spread of the statistical eye and the logic bench table.

Slicer threshold and aperture
-----------------------------

The DAC bench prints the threshold, in mV of differential input, at codes -96, -48, 0,
48 and 96 (``dac_threshold_m96_mv`` to ``dac_threshold_p96_mv``), and the timing bench
prints the aperture delay after the clock crossing at the same codes
(``slicer_aperture_m96_ps`` to ``slicer_aperture_p96_ps``). Both benches drive the
slicers from the CTLE, so the grid is taken at the corner's CTLE common mode. The
threshold map :math:`T(c)` and the aperture map :math:`a(c)` are straight lines between
neighbouring grid codes, and beyond codes -96 and 96 the end segments continue with their
own slopes:

.. math::

   f(c) = f(c_i) + (c - c_i)\,\frac{f(c_{i+1}) - f(c_i)}{c_{i+1} - c_i}

The threshold must rise with the code at every grid point. A grid figure that is missing,
not a number, or a threshold that does not rise stops the model with an error. A
threshold is placed by inverting :math:`T` and rounding to the nearest code within -128
to 127. The aperture may turn over with the code. ``model/slicer.py`` holds both maps.

Sampling instant
----------------

The symbol's eye centre leaves the transmitter pads at time 0. The sampling instant of
phase A at tap :math:`k` is

.. math::

   t_A = \mathtt{tx\_clock\_skew\_ps} + (d_k - d_0) + \tau_{clk}
         + \mathtt{clock\_insertion\_ps} + a(c)

where :math:`d_k` are the launch-delay taps (``clk_delay_taps.txt``, as many as the
bench wrote), :math:`\tau_{clk}` is the delay of a 1 GHz clock's crossings through the
fitted channel, since the clock pair is the same line, and :math:`a(c)` is the aperture
of the slicer at its code :math:`c`, so the six slicers sample at six instants. Phase B
samples ``ckb_rise_offset_ps`` after half a clock period. The data reach the slicers through
the fitted channel and the CTLE with its delay, so ``ctle_delay_ps`` enters on the data
side. With supply noise (``rxnoise`` above zero) the instants move by a 125 MHz sine of
``clock_jitter_ps`` peak to peak.

Pattern, eyes and tap
---------------------

The victim sends PAM4 from PRBS7 (seed 0x7F, two bits a symbol, MSB first) and the
neighbours the same with seeds 0x35 and 0x5A, edge-aligned with the victim. The model
takes the periodic steady state of the 127 symbols by FFT on a 1 ps grid. Each phase
samples every symbol once over two passes. Inner eye :math:`k` is read where slicers
a\ :math:`k` and b\ :math:`k` sample, at their own apertures, and is the lowest sample of
the upper level less the highest of the lower one. The windowed eye of each eye is its
smallest opening over +/-40 ps about its own centre, with the codes held.

The predicted tap follows the phase search. A tap passes when the middle slicers, at the
code that places the CTLE's own offset, make no MSB error. The tap farthest from the edges
of its window is kept, the earliest on a tie, and the first and last taps count as window
edges. Where no tap passes, the tap with the widest smallest eye is reported and
``model_tap_window_taps`` is 0.

Each threshold is the centre of its slicer's eye plus the slicer's offset, placed by
inverting :math:`T`. The centre depends on the aperture and so on the code, so the code
is settled in rounds. The first takes the centre at the aperture of code 0, and each
round places the code for the centre seen at the last code. The search stops when a code
comes back. Where two or more codes take turns, the one whose threshold lies nearest its
own centre is kept, and a search that finds no settled code in 16 rounds stops the
model with an error.

Statistical eye
---------------

The statistical eye uses the pulse responses of the same chain. The static curve acts
symbol by symbol, each symbol worth its settled output level, and the crosstalk uses the
curve's slope at vref. The distribution of all other cursors is built by convolution on
a 0.05 mV grid, mixed over the jitter, and spread by the noise. Each inner eye is built at
the instant of its phase A slicer, with the aperture for the code that the model places.
The eye height at 1e-12 is the upper level's low tail less the lower level's high tail at
that probability. The assumptions are printed with the figures.

.. list-table::
   :header-rows: 1

   * - Assumption
     - Value
     - Figure
   * - random noise at the slicer input, CTLE and slicer together
     - 1.0 mV rms
     - ``model_stat_noise_mv``
   * - random jitter not shared by the forwarded clock
     - 1.0 ps rms
     - ``model_stat_jitter_ps``
   * - supply noise, a sine of the clock path's move
     - ``clock_jitter_ps`` peak to peak when ``rxnoise`` is set
     - ``model_stat_supply_jitter_pp_ps``
   * - crosstalk
     - both neighbours, fitted far-end responses, random data
     -
   * - lane-to-lane skew, and half a tap step of error at the shared tap
     - 5 ps rms, uniform
     - ``model_stat_lane_skew_ps``
   * - lane-to-lane CTLE gain
     - 2 % rms
     - ``model_stat_lane_gain_pct``
   * - residual slicer offset after trim
     - uniform within half a DAC step
     -
   * - lanes, seed
     - 16, 2026
     - ``model_stat_lanes``

The bathtub is the error rate of each inner eye of the worst lane against the sampling
offset, with the thresholds at the eye centres. ``scripts/plot_bathtub.py`` draws it from
``bathtub.txt`` in the run's model folder.

.. image:: img/bathtub.png

The bathtub above is from the blocks of the typical lane bench in the sign-off run of
commit b17d752.

AMI model
---------

``ami/elam_rx.cpp`` is built by ``make -C ami`` (``g++ -O2 -shared -fPIC``) into
``elam_rx.so``. ``AMI_Init`` multiplies the impulse response by the static curve's slope
at vref, filters it with :math:`H(s)/A_0` by the bilinear transform and delays it.
``AMI_GetWave`` applies the static curve to every sample, then the filter and the delay,
and decides each symbol with the three slicers of its phase, each at its own aperture
after the clock crossing. It returns the clock times, which are the crossings, and the
decisions (``(decisions ...)`` in its output parameters). The bench reads inner eye
:math:`k` at each clock time plus the aperture of slicer a\ :math:`k` or b\ :math:`k`.
``python3 -m model.ami`` writes ``elam_rx.ami`` and ``elam_rx.ibs`` with the
nominal table's values as defaults and checks both with pyibis-ami's parsers. The bench
passes the corner's fitted values and the model's own waveform. The shipped ``.ami``
holds the nominal defaults (40 ps of delay and aperture, a static curve of gain 1.3), not
any corner's fit, and does not meet the specification's 20 % row: run with those defaults
on the receive pad waveform of a transistor lane, its smallest inner eye lies more than
20 % from the transistors' at typical and at slow_cold, because its delay, apertures and
filter are not the extracted CTLE's. No bench runs it on a transistor waveform yet
(``ami_own_path`` on the pending list).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``ctle_zero_hz``, ``ctle_pole1_hz``, ``ctle_pole2_hz``
     - the fitted zero and poles
   * - ``ctle_delay_ps``
     - pure delay behind the filter
   * - ``ctle_gain``, ``ctle_offset_mv``
     - lane gain and offset over the static curve
   * - ``vref_mv``
     - reference at the receiver, for the small-signal gain of Init
   * - ``ctle_curve``
     - table of line and output in mV, every 10 mV from -100 to 500 mV
   * - ``first_sample_ps``, ``phase_b_offset_ps``
     - first phase A clock crossing at the slicers, and phase B's offset from half a
       period
   * - ``thresholds_mv``, ``slicer_offsets_mv``, ``slicer_apertures_ps``
     - a0 a1 a2 b0 b1 b2, the thresholds and apertures at the slicers' codes

Logic bench table
-----------------

``python3 -m model.logic_table OUT [--blocks FOLDER]`` writes the table of the logic
bench. With ``--blocks`` the receiver is the one of that blocks run. Without it, only the
channel deck runs, at typical in a temporary folder, and the nominal table of
``model/receiver.py`` sets the blocks, with a straight DAC of 2.4 mV a code and an
aperture of 40 ps at every code. ``--calibration-fault LANE`` gives that lane's
slicer a1 an offset of 400 mV, and ``--stuck-level LANE:LEVEL`` holds every sample of
that lane at the level's settled value. The samples are taken at absolute instants, so
when a tap moves the sampling point by a unit interval the same entry holds the next
symbol, taken by the other phase.

The table's format is fixed by the logic bench, which holds one sample a symbol for all
three slicers of a phase and turns a code into a threshold with a straight line. The
table's DAC is the line through the thresholds at codes -48 and 48, its step
:math:`(T(48) - T(-48))/96` and its offset :math:`(T(48) + T(-48))/2`, and every sample
is taken at the aperture of code 0. Training on the table therefore leaves out the bend
of the threshold map away from codes -48 and 48 and each slicer's own aperture at its
code. An outer slicer near code -45 samples up to 14 ps away from the instant that the
table shows, and the codes that training finds carry that error into the lane.

.. list-table::
   :header-rows: 1

   * - Per-lane spread, seed 7
     - Sigma
   * - slicer offset, each of six
     - 8 mV
   * - CTLE offset
     - 2 mV
   * - timing
     - 5 ps
   * - CTLE gain
     - 2 %

Running the model
-----------------

The blocks and lane benches call ``model.bench.block_figures`` and
``model.bench.lane_figures`` with the corner's block figures. The lane comparison uses
the tap and the six codes that the lane ran with, so each slicer samples at the aperture
of its trained code. By hand, ``python3 -m model.bench FOLDER`` prints the model figures
of a blocks run folder, and ``--lane-eye-mv``, ``--clock-tap`` and
``--sampling-offset-ps`` add the lane comparison. ``--grid FILE`` reads the threshold
and aperture grid from ``name = value`` lines for a run whose benches do not print it,
and is refused for any figure that the run prints itself. Without the grid a run fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``model_inner_eye_mv``, ``model_inner_eye_0_mv`` to ``_2_mv``
     - inner eyes at the predicted tap, each at its slicers' apertures
   * - ``model_window_eye_mv``
     - smallest of the three eyes' smallest openings over +/-40 ps about their centres
   * - ``model_tap``, ``model_tap_window_taps``
     - predicted tap, and the taps that pass the phase search
   * - ``model_threshold_a0_mv`` to ``model_threshold_b2_mv``
     - thresholds on the DAC's codes, with ``model_code_a0`` to ``model_code_b2`` and the
       apertures at those codes, ``model_aperture_a0_ps`` to ``model_aperture_b2_ps``
   * - ``model_ctle_level0_mv`` to ``model_ctle_level3_mv``
     - settled CTLE output at each driver level after the channel
   * - ``model_channel_pulse_error_mv``
     - worst difference of the fit's pulse from the FFT of S21
   * - ``model_eye_1e12_mv``, ``model_margin_1e12_mv``
     - smallest eye at 1e-12 over 16 lanes, and the smallest threshold margin
   * - ``model_error_pct``, ``ami_error_pct``
     - 100 times the difference of the smallest inner eye from the transistors', over
       the transistors'
   * - ``model_eye_at_lane_offset_mv``
     - the model's smallest eye at the lane's own sampling offset

Results
-------

The lane benches of the sign-off run of commit 8df967f, one a corner, give these
agreements of the smallest inner eye. The model reads its eye at the tap that training
found on the model of the same corner, which is the tap the transistor lane ran with.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap
     - Transistor eye (mV)
     - Model eye (mV)
     - Model error (%)
   * - typical
     - 3
     - 51.7
     - 50.3
     - 2.7
   * - slow
     - 11
     - 53.4
     - 48.5
     - 9.2
   * - slow_cold
     - 1
     - 58.4
     - 55.9
     - 4.4
   * - fast
     - 7
     - 54.2
     - 58.9
     - 8.7

Every corner is within the specification's 20 %, the worst being 9.2 % at slow. The AMI
code run with the model's fitted parameters of each corner on the model's own waveform
gives an eye within 0.01 mV of the model's, so that figure's error is the model's at
every corner. It is not the shipped ``.ami``'s, which fails the row at typical and
slow_cold (see AMI model above). The model's sampling offset differs from the lane's by 10
to 36 ps over the four corners (``model_sampling_offset_ps`` against
``sampling_offset_ps``). The smallest eye at 1e-12 over 16 lanes, from the blocks benches
of the same run, is -5.75 mV at its worst corner, slow_cold, against the 15 mV of the
stretch row.

With a threshold and aperture grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slicer benches of commit ef19f0e print no grid, so the model was run by hand on the
blocks of the lane bench at slow on that commit with grids built from the same run's
figures. Thresholds on the line of ``dac_offset_mv`` and ``dac_lsb_mv`` with every
aperture at ``slicer_aperture_ps`` (96.2 ps) gave exactly the figures of the model of
ef19f0e. With the aperture at code -45 (``slicer_aperture_outer_ps``, 108.0 ps) taken on
the line from code 0 and continued to code -96, and the positive codes left at code 0's
aperture, slicers a0 and b0 settle at code -44 and sample 11.5 ps later than before. The
table below holds the figures that moved. The AMI model's eyes agree with the Python
model's within 0.01 mV at tap 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - One aperture
     - Aperture grid
   * - ``model_inner_eye_0_mv``
     - 54.6
     - 53.8
   * - ``model_window_eye_mv``
     - 47.27
     - 47.21
   * - ``model_sampling_offset_ps``
     - -19.5
     - -14.0
   * - ``model_eye_1e12_mv``
     - 0.6
     - 0.0

Comparisons on earlier lanes are kept in the design notes (Model, and Model agreement).
