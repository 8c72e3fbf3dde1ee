ELAM logic
==========

The logic of one ELAM slice is synthesisable SystemVerilog under ``rtl/`` in two parts.
The transmit part (``elam_tx``) sits on the transmit die and feeds the sixteen 8:1 mux
trees. The receive part (``elam_rx``) sits on the receive die, takes the demultiplexed
words of the sixteen lanes, sets the slicer codes and trains the link. The host reaches
both parts through one register bus on the receive part, which forwards the transmit
part's registers over a second bus between the dies. The launch-delay tap that training
chooses travels the same way.

One training engine in the receive part visits the lanes in turn. Each lane has its own
self-synchronising PRBS7 checker, and one checker for PRBS7, PRBS15 and PRBS31, whose
generator runs free once it has locked, serves the lane that the engine has selected. The
synthesised parts take 13,590 (receive) and 1,161 (transmit) cells of the kit's typical
1.2 V standard-cell library, 14,751 together, as mapped by yosys in
``scripts/logic_cells.py`` on commit dfcc5c6, with no latch, logic loop or net of several
drivers.

Clocks and reset
----------------

.. list-table::
   :header-rows: 1

   * - Clock
     - Rate
     - Source
     - Used by
   * - ``register_clock``
     - 100 MHz
     - host
     - registers, training engine, time-outs (both parts)
   * - ``word_clock`` of ``elam_tx``
     - 250 MHz
     - transmit divider
     - pattern generator and lane outputs
   * - ``word_clock`` of ``elam_rx``
     - 250 MHz
     - receive divider (forwarded clock)
     - checkers, measurement, gearbox
   * - ``half_clock`` of ``elam_rx``
     - 125 MHz
     - receive divider, second output
     - sampled as data by the gearbox on the falling edge of ``word_clock``

``reset_n`` is asserted asynchronously and each clock domain releases it through its own
two-stage synchroniser, so a domain without a clock stays in reset and cannot hang the
others.

Settings cross from the register clock into a word-clock domain as static values. The
engine changes them only while no measurement runs, and then raises a request that
crosses through a two-stage synchroniser. The word-clock domain answers with an
acknowledge through another synchroniser, and its results are held static until the
next request has settled. A time-out of the engine raises ``abort``, which crosses through
its own synchroniser and is answered by the same acknowledge (see Training). The pattern settings of the transmit part are locked while its ``RUN``
bit is set, and ``RUN`` itself is synchronised into the transmit word clock. Every time-out
is counted on the register clock, so a dead forwarded clock ends in a time-out.

The static settings (``mode``, ``lane``, ``settle_words`` and the others between
``elam_rx_train`` and ``elam_rx_word``) and the static results (``passed``, ``ones``,
``total``, ``count_unlocked``, ``count_lost``) need no single-cycle timing between the
register and word clocks, and neither do the paths into the first stage of each
synchroniser (``request``, ``abort``, ``acknowledge`` and the gearbox's ``realigned``).

Gearbox
-------

The gearbox joins two 16-bit words of each lane into one 32-bit word and runs on the
receive ``word_clock``. The 125 MHz half clock of the receiving logic is a second divider
output, and its divider stage rises on the first word-clock edge after the divider reset.
A toggle in the gearbox copies that stage. ``rx_data`` is loaded on the edges where the
toggle is set, which are the edges on which the half clock falls, so ``rx_data`` holds for
one word-clock period (4 ns) on either side of each rising edge of the half clock. The
receiving logic takes ``rx_data`` on the half clock's rising edge, which leaves 4 ns of
set-up and 4 ns of hold, less the skew between the two divider outputs and the
clock-to-output time of the gearbox.

The gearbox samples ``half_clock`` on every falling edge of ``word_clock``, half a word
period away from the half clock's own edges, and sets the toggle for the next edge from
the sample. A sample that disagrees with the toggle, as after a divider pulse that the half
clock's stage missed, moves the pairing to the half clock within one word and sets
``realigned``, which STATUS shows in bit 15. The first sample after a reset sets the
toggle without the flag. The toggle, the sample and the flag are cleared while
``divider_reset_n`` is low, and the dividers stop while they are reset, so their release
needs no synchroniser. A word loaded at a word-clock edge holds the word that the symbol
inputs carried after the previous edge in bits 16 to 31 and the one before it in bits 0
to 15. The data paths need no timing between the two divider outputs, and the sample of
the half clock has half a word period from each of its edges.

Word format
-----------

Symbols are levels 0 to 3 (level = 2 MSB + LSB). The analog receiver delivers eight
symbols a lane every 250 MHz cycle, in the order A0 B0 A1 B1 A2 B2 A3 B3 with A0 the
oldest, as four MSB and four LSB bits of each phase. The receive gearbox joins two such
words into one 32-bit word at 125 MHz. In every word of the logic, symbol k occupies bits
2k+1 (MSB) and 2k (LSB), and symbol 0 is the oldest. The transmit outputs give symbol k
of a lane as bit k of ``tx_msb`` and ``tx_lsb``, and bit 0 is sent first.

The test pattern takes two consecutive PRBS bits a symbol, MSB first. PRBS7 is
x^7 + x^6 + 1, PRBS15 is x^15 + x^14 + 1 and PRBS31 is x^31 + x^28 + 1, each started
from the all-ones state. The MSB stream of a PAM4 PRBSn pattern is itself PRBSn, so a
checker locks on the middle slicers alone, and the LSB of a symbol equals the MSB sent
2^(n-1) symbols later (63 symbols earlier in PRBS7), a parity of the last n MSBs. The
longest run of equal MSBs is 7, 15 or 31. The phase search, the lock and the check of
training use PRBS7, which the lanes' own checkers follow. The adaptation runs in the
pattern that START selects.

Transmit part ports
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Clock
     - Function
   * - ``register_clock``
     - in
     - 1
     -
     - register clock
   * - ``reset_n``
     - in
     - 1
     - async
     - reset, active low
   * - ``address``
     - in
     - 8
     - register
     - register address
   * - ``write_data``
     - in
     - 16
     - register
     - write data
   * - ``write``
     - in
     - 1
     - register
     - write strobe
   * - ``read``
     - in
     - 1
     - register
     - read strobe
   * - ``read_data``
     - out
     - 16
     - register
     - read data, valid with ``read_valid``
   * - ``read_valid``
     - out
     - 1
     - register
     - one cycle after ``read``
   * - ``read_address``
     - out
     - 8
     - register
     - the address that the answer on ``read_data`` answers, valid with ``read_valid``
   * - ``word_clock``
     - in
     - 1
     -
     - transmit word clock
   * - ``data_in``
     - in
     - 16 x 16
     - word
     - mission data, eight symbols a lane
   * - ``tx_msb``, ``tx_lsb``
     - out
     - 16 x 8
     - word
     - MSB and LSB streams to the mux trees
   * - ``launch_tap``
     - out
     - 6
     - static
     - select of the forwarded clock's launch delay

Receive part ports
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Clock
     - Function
   * - ``register_clock``, ``reset_n``
     - in
     - 1, 1
     -
     - as in the transmit part
   * - ``address``
     - in
     - 10
     - register
     - host register address
   * - ``write_data``, ``write``, ``read``
     - in
     - 16, 1, 1
     - register
     - host bus
   * - ``read_data``, ``read_valid``
     - out
     - 16, 1
     - register
     - read data and its strobe, one cycle after ``read`` for a local register,
       three cycles for a transmit register while the engine leaves that bus free, and
       33 when no answer carrying the read's address comes
   * - ``remote_address``, ``remote_write_data``, ``remote_write``, ``remote_read``
     - out
     - 8, 16, 1, 1
     - register
     - bus to the transmit part
   * - ``remote_read_data``, ``remote_read_valid``, ``remote_read_address``
     - in
     - 16, 1, 8
     - register
     - answer from the transmit part and the address it answers
   * - ``word_clock``
     - in
     - 1
     -
     - receive word clock
   * - ``half_clock``
     - in
     - 1
     - word (falling edge)
     - the receiving logic's 125 MHz half clock, sampled to check the gearbox's pairing
   * - ``rx_msb_a``, ``rx_lsb_a``, ``rx_msb_b``, ``rx_lsb_b``
     - in
     - 16 x 4 each
     - word
     - decoded symbols of phase A and B, bit 4l + i is symbol i of lane l
   * - ``rx_data``
     - out
     - 16 x 32
     - word
     - received words, bits 32l upwards for lane l, loaded on every second edge and
       taken on the half clock (see Gearbox)
   * - ``slicer_code``
     - out
     - 16 x 6 x 8
     - static
     - threshold codes, bits 48l + 8s upwards for slicer s (a0 a1 a2 b0 b1 b2) of lane l
   * - ``ctle_cal``
     - out
     - 16
     - static
     - calibration switch of each lane's CTLE, asserted during its offset trim
   * - ``divider_reset_n``
     - out
     - 1
     - register
     - reset of the receive dividers, pulsed after the phase search; it also clears
       the gearbox's toggle and its ``realigned`` flag
   * - ``training_done``
     - out
     - 1
     - register
     - training has ended
   * - ``good_lanes``
     - out
     - 16
     - register
     - good-lane mask

The demultiplexer retimes its words to the receive word clock, so the receive part uses
``rx_msb_a`` and the other symbol inputs without an input register. The slicer index s
is 0 to 2 for the lower, middle and upper threshold of phase A and 3 to 5 for phase B.

Receive part registers
----------------------

Addresses 0x000 to 0x0FF are local. Addresses 0x100 to 0x1FF reach the transmit part's
register at the low eight bits. Writes to the transmit part are ignored while training
runs, because the engine owns that bus then. A read of the transmit part waits while the
engine drives that bus or waits for its own read, and takes only an answer that carries
its own address. When none comes within 32 register cycles of the read, it returns 0xDEAD
and sets STATUS bit 12, and an answer that comes later finds no read waiting for its
address and is dropped. The next read of the transmit part clears bit 12. Reads of local
registers answer in one cycle and never wait for the engine. Reset values are given in
hexadecimal where they are bit fields.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x000
     - CONTROL
     - W, R
     - 0
     - bit 0 START (starts training), bit 1 MEASURE (counts errors on COUNTER_LANE),
       bits 3:2 PATTERN (0 PRBS7, 1 PRBS15, 2 PRBS31) of MEASURE and of training's
       threshold adaptation. Bits 0 and 1 read as 0.
   * - 0x001
     - STATUS
     - R
     - 0
     - bit 0 busy, bit 1 done, bit 2 slice failed, bit 3 a time-out occurred,
       bits 6:4 current step, bits 11:8 current lane, bit 12 the last read of the
       transmit part returned 0xDEAD, bit 13 the last check or MEASURE counted a word
       while its checker was not locked (or timed out), bit 14 the last check or MEASURE
       lost the signal, bit 15 the gearbox realigned its pairing since the last divider
       reset
   * - 0x002
     - GOOD_LANES
     - R
     - 0
     - good-lane mask after training
   * - 0x003
     - TAP
     - R
     - 0
     - launch-delay tap chosen by the phase search
   * - 0x004
     - TAP_COUNT
     - RW
     - 40
     - number of launch-delay taps searched, at most 63
   * - 0x005
     - MIN_WINDOW
     - RW
     - 3
     - narrowest common window, in taps, that the search accepts
   * - 0x006
     - SETTLE_WORDS
     - RW
     - 32
     - words waited after a tap step before the search counts
   * - 0x007
     - SEARCH_WORDS
     - RW
     - 128
     - words counted at each tap
   * - 0x008
     - ADAPT_WORDS
     - RW
     - 16
     - words of each adaptation step
   * - 0x009
     - CHECK_WORDS
     - RW
     - 1024
     - words counted by the check and by MEASURE
   * - 0x00A
     - WAIT_CYCLES
     - RW
     - 1000
     - register cycles waited after reset for vref and the bias
   * - 0x00B
     - TIMEOUT_TRIM
     - RW
     - 256
     - time-out of the trim of one slicer, in units of 16 register cycles
   * - 0x00C
     - TIMEOUT_SEARCH
     - RW
     - 4096
     - time-out of the whole phase search, the engine's read of the tap included,
       same unit
   * - 0x00D
     - TIMEOUT_LOCK
     - RW
     - 64
     - time-out of PRBS lock, same unit
   * - 0x00E
     - TIMEOUT_ADAPT
     - RW
     - 1024
     - time-out of the adaptation of one slicer, same unit
   * - 0x00F
     - TIMEOUT_CHECK
     - RW
     - 512
     - time-out of the check and of MEASURE, same unit
   * - 0x010
     - COUNTER_LANE
     - RW
     - 0
     - lane whose errors the check and MEASURE count
   * - 0x011
     - BIT_ERRORS
     - R
     - 0
     - bit errors counted, saturating at 0xFFFF. A word counted while the checker is
       not locked or loses the signal counts 16, and a time-out reads 0xFFFF.
   * - 0x012
     - SYMBOL_ERRORS
     - R
     - 0
     - symbol errors counted, saturating at 0xFFFF. Such a word counts 8.
   * - 0x013
     - CHECK_PASS
     - R
     - 0
     - lanes locked and error-free in the last check (valid for PRBS7)
   * - 0x020 + l
     - LANE_STATUS
     - R
     - 0xE0
     - lane l: bit 0 good, bit 1 failed on a time-out, bits 4:2 failed step,
       bits 7:5 failed slicer (7 when no slicer is to blame)
   * - 0x080 + 8l + s
     - SLICER_CODE
     - RW
     - 0
     - 8-bit two's-complement code of slicer s of lane l, sign-extended on read;
       writable while training does not run

The step numbers in STATUS and LANE_STATUS are 1 reset, 2 offset trim, 3 phase search,
4 PRBS lock, 5 threshold adaptation, 6 check and 7 done.

Transmit part registers
-----------------------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x00
     - TX_CONTROL
     - RW
     - 0
     - bit 0 RUN, bits 2:1 PATTERN (0 PRBS7, 1 PRBS15, 2 PRBS31), bit 3 DATA (send
       ``data_in`` instead of the pattern); PATTERN and DATA change only while RUN is clear
   * - 0x01
     - TX_TAP
     - RW
     - 0
     - launch-delay tap
   * - 0x02
     - TX_LANES
     - RW
     - 0xFFFF
     - lane enables, changed only while RUN is clear; a disabled lane sends level 0

While RUN is clear every lane sends level 0. One generator serves all lanes. Each answer
carries the address it answers on ``read_address``.

Training
--------

A write of START to CONTROL clears the lane status, marks every lane good and runs the
steps below. A failure in one lane clears its bit in GOOD_LANES, records the step and the
slicer in its LANE_STATUS and training goes on with the others. Training always ends with
STATUS showing done, and the slice-failed bit is set when no lane is left.

.. list-table::
   :header-rows: 1

   * - Step
     - Work
     - Time-out
     - A lane fails when
   * - 1 reset
     - the engine stops the transmit part, enables every lane, starts PRBS7 and waits
       WAIT_CYCLES
     - none (counted wait)
     -
   * - 2 offset trim
     - every lane in turn, each slicer in turn
     - TIMEOUT_TRIM for each slicer
     - a code reaches full scale before its first sign change, or a time-out
   * - 3 phase search
     - all lanes together, every tap
     - TIMEOUT_SEARCH for the step
     - no tap is error-free for it, or a time-out
   * - 4 PRBS lock
     - all lanes together
     - TIMEOUT_LOCK
     - its checker does not lock
   * - 5 adaptation
     - every good lane in turn, each slicer in turn, in the pattern that START selects
     - TIMEOUT_ADAPT for each slicer
     - a code reaches full scale before its first sign change, or a time-out
   * - 6 check
     - all lanes together, in PRBS7
     - TIMEOUT_CHECK
     - its checker is not locked or counts an error

When START selects PRBS15 or PRBS31, the engine stops the transmit part after the lock,
restarts it in that pattern and waits 16 register cycles before the adaptation, and after
the adaptation does the same with PRBS7 before the check.

Every wait of the engine is bounded. A step's timer is loaded once when the step (or, in
trim and adaptation, the slicer) begins and is never reloaded while the engine waits. In
the phase search it bounds the wait for a host read of the transmit part, the engine's own
read of the tap and every measurement. A host read of the transmit part ends by its own
time-out of 32 register cycles, well inside the search's. The engine's read of the tap
takes only an answer that carries the tap's address and is made again after 32 cycles
without one, so an answer that is lost costs the search 32 cycles. Only host reads that
need a resource of the engine wait for it. The search waits for a host read of the
transmit part, and the adaptation of a slicer waits one cycle for each host read of a
slicer code, since both use the code array's read port. Reads of STATUS and the other
local registers never hold the engine. A time-out in a step fails the lanes that remain
in that step with the time-out bit set in LANE_STATUS.

The engine measures through a request that it raises and the word-clock domain answers.
On a time-out the engine drops its request and raises ``abort``. The word-clock domain,
in whatever state it is, clears its count and results and acknowledges the abort. The
next measurement waits for that acknowledge, lowers ``abort``, waits for the acknowledge
to fall and only then raises its request, all within its own time-out. A word clock that
stopped in the middle of a count therefore cannot finish that count for the next
request, and one that stays stopped ends the next measurement in its time-out too.

In the good case of the logic bench on the model's table (commit dfcc5c6), with the
reset values, the trim of one slicer took 142 register cycles on average against a
time-out of 4,096, the search over 48 taps 8,895 cycles against 65,536, the adaptation of
one slicer 735 cycles on average against 16,384, and the whole training 94,584 cycles
(0.95 ms).

Offset trim
~~~~~~~~~~~

During the trim of a lane its ``ctle_cal`` is asserted, which opens the CTLE's series
switch and ties its line-side gate to vref, so every slicer of the lane sees the CTLE's
own offset. The slicers not being trimmed are parked at code +127, where they decide
low. The code of the slicer being trimmed starts at 0 and moves by one step against the
majority of 16 of its decisions (a majority of ones raises it) until the direction has
reversed 8 times. The middle slicers are trimmed first and read through the MSB. The
outer slicers are read through the LSB, which is the exclusive OR of all three
decisions, so each outer trim starts with one count at the parked code. A slicer stuck
high in the same lane would invert the LSB, and that first count removes the inversion,
so the failure is charged to the slicer that cannot be trimmed. The trimmed codes are
written back when the lane is finished.

Phase search
~~~~~~~~~~~~

With the middle slicers at their trimmed zero, the engine waits for any host read of the
transmit part to end, reads the transmit part's tap and steps it to 0. It then sweeps the
tap up to TAP_COUNT - 1 and back down to 0, one step at a time. At each tap every lane's
checker counts MSB errors over SEARCH_WORDS words after SETTLE_WORDS words of settling.
The checkers are self-synchronising, so a word slip during a tap change only costs errors
inside the settling time. A lane passes a tap when it counts no error and shows no loss of
signal, so a lane stuck at level 0, which reads only zeros, fails every tap. Each lane is
judged on its own at every tap, so one failed lane cannot fail the others.

The upward sweep finds the lanes that pass at least one tap, and every other lane fails.
Over the remaining lanes a tap's smallest distance to the edge of any lane's window is its
distance to the nearest tap where some remaining lane fails, or to the end of the range.
The downward sweep therefore measures again and looks at the taps where every remaining
lane passes. It keeps the earliest run of at least MIN_WINDOW such taps and its centre
(the earlier one of two). MIN_WINDOW keeps a sliver at the start of the range, such as the
end of the previous unit interval's eye, from being taken. The lanes' pass maps are
measured in the second sweep rather than stored, which saves 16 bits a tap. The earliest
window is kept because the launch delay drifts with temperature and vddtx. When the
remaining lanes have no common window, all of them fail and the slice fails. The tap is
then stepped up to the kept value, the receive dividers are reset for 16 register cycles
and the engine waits 64 cycles.

PRBS lock
~~~~~~~~~

Each lane's checker predicts every MSB from the seven before it, which the trimmed middle
slicers decide. It counts as locked after 8 clean words, where a clean word has no error,
no loss of signal and a nonzero history, so the all-zero state never locks. More than 7
equal MSBs in a row, which PRBS7 never sends, count as loss of signal and break the lock.
The lanes' checkers judge it from the MSBs they hold in half-word mode. A lane whose
checker is not locked and clean over 64 words fails.

Threshold adaptation
~~~~~~~~~~~~~~~~~~~~

Each slicer of a good lane tracks the median of the level above its threshold and then of
the level below it, on those symbols of its phase whose expected level is that level. The
expected levels come from the selected lane's checker, which locks on the lane's MSB
stream at the start of the lane's adaptation and then runs free. It predicts each word's
MSBs from its own generator, and each symbol's LSB is a fixed parity of the generator's
last n MSBs in PRBSn. While the checker runs free in adaptation a run of equal MSBs does
not unlock it, so a middle slicer parked on a level's median, which misreads up to half of
that level's symbols, cannot take away the expected levels. Only symbols of a locked
checker are counted. Each update counts the slicer's decisions on those symbols over
ADAPT_WORDS words and moves the code up when most were high and down when most were low
(sign-sign). The step starts at 16 codes and halves at each reversal down to one code, and
the tracking ends after 8 more reversals. The code is then set to the mean of the two
medians. The middle slicers go first, read through the MSB. The lower slicers are read
through the LSB on levels 0 and 1 and the upper slicers on levels 2 and 3, where the
other two decisions are known.

Check
~~~~~

Every lane's checker then checks whole symbols, two bits each, over CHECK_WORDS words
after locking. A lane fails when its checker is not locked or sees an error. The selected
checker counts the bit and symbol errors of COUNTER_LANE into BIT_ERRORS and
SYMBOL_ERRORS (see Error counts).

Error counts
~~~~~~~~~~~~

The selected checker locks after 8 clean words, as the lanes' checkers do, on whole
symbols in the check and MEASURE and on MSBs in the adaptation. Loss of signal is a run of
equal MSBs longer than the pattern's longest, 7, 15 or 31, and in the check and MEASURE it
unlocks the checker. Errors are counted only while the checker is locked. A word counted
while it is not locked, or in which it loses the signal, counts all 16 bits and 8 symbols
as errors, and the last check or MEASURE sets STATUS bit 13 or 14. An unlocked checker, a
lost signal and a stopped transmitter therefore read as errors at full count, never as
none, in every pattern.

.. list-table::
   :header-rows: 1

   * - Stage, on ``word_clock``
     - Register
     - Holds
   * - 1
     - ``ones_bits``, ``total_bits``
     - the word's bit errors and symbol errors (check, MEASURE), or its decisions and
       qualifying symbols (trim, adaptation), taken from the checker's outputs for the
       word at its input
   * - 2
     - ``word_ones``, ``word_total``
     - their sums
   * - 3
     - ``ones``, ``total``
     - the saturating sums of the count

The count adds each word at the end of the second word-clock cycle after the one in which
the checker sees it, one word later than the logic of commit 0c4d66a, whose count added
the checker's registered outputs in the cycle after them. Each word carries its own valid
bit through the stages, and the acknowledge waits until the last counted word has been
added. The checker's prediction of the next word is a register, so its chained
pattern steps end there and do not reach the lock or the count.

After training
--------------

MEASURE repeats the check on demand with the pattern set in CONTROL, which the host must
also set in the transmit part. Bit and symbol errors are counted for COUNTER_LANE by the
selected checker, in PRBS7, PRBS15 or PRBS31, as under Error counts. The lanes' own
checkers run PRBS7 only, so CHECK_PASS is meaningful for PRBS7.

Verification
------------

The logic bench (``scripts/logic_bench.py``, the ``logic`` bench of the sign-off
configuration) compiles both parts and ``benches/logic/tb_logic.sv`` once in Verilator
(``verilator --binary --timing``) and closes the loops around a behavioural receiver of
16 lanes. The receiver reads the model's table
(``python3 -m model.logic_table``), takes the samples of the tap that the transmit part's
``launch_tap`` selects, follows the pattern that the transmit part sends, adds each
slicer's offset, compares with DAC_OFFSET_UV + code x STEP_UV and decodes the thermometer
code into the symbol inputs. While a lane's ``ctle_cal`` is asserted its slicers see the
table's CTLE offset instead. The bench's receive dividers stop while ``divider_reset_n``
is low and restart with a whole cycle of their source, and both the word clock and the
half clock rise on its first edge. Each leaves 0.5 ns after its source edge, and the half
clock can be moved against the word clock (``+half_skew_ps``) or made to miss one pulse.
The transmit part's answers can be held back, each by its own number of register cycles.
Every case is bounded by register-clock cycles and by a ceiling of simulated time.

The table holds one PRBS7 period of 127 symbols. While the transmit part sends PRBS15 or
PRBS31, the receiver takes for each symbol the table's sample of a PRBS7 symbol with the
same level and the same two neighbours, all 64 of which the period holds, at the shift of
the pattern that each lane's samples carry at that tap. Intersymbol interference beyond
the neighbours is then that of PRBS7.

After training the bench takes 2,000 words of ``rx_data`` on the half clock's rising
edge, as the receiving logic does, and checks every good lane in three ways. Each lane's
first word must lie somewhere in the PAM4 PRBS7 pattern, and each later word must continue
it, every bit compared with the sequence sent. No word may be all zeros and no more than 7
equal MSBs may follow each other. Each word must equal the two words that the symbol
inputs carried after the second and third word-clock edges before the half clock's edge
(see Gearbox), which ties the pairing and the latency of the gearbox to the divider reset.
STATUS bits 13 to 15 must be clear after training.

.. list-table::
   :header-rows: 1

   * - Case
     - Table
     - Passes when
   * - good
     - fault-free
     - training ends in DONE with all 16 lanes, the tap is within one tap of the one the
       table gives for the trimmed middle slicers (the search's rule applied to the taps
       read with any margin or to those read with one DAC step of margin, because the trim
       places each middle threshold within a step of the calibration level), the chosen
       tap leaves two DAC steps of margin in every lane, the transmit part holds it, the receive
       dividers were reset after the last tap change, the received words pass the three
       checks above and the logic's own check is error-free
   * - calibration
     - one slicer of lane 5 offset beyond the DAC range
     - as good with lane 5 out of the mask, and lane 5 flagged in offset trim by full scale
       before its time-out
   * - stuck, level 3 and level 0
     - lane 9 held at one level
     - as good with lane 9 out of the mask, lane 9 flagged in the phase search, and the same
       tap as the good case
   * - dead_clock
     - fault-free, receive word clock stopped
     - training ends in DONE with an empty mask, the slice failed and every lane flagged
       for a time-out in offset trim
   * - reset
     - fault-free
     - a reset during adaptation clears status, mask, codes, cal and tap, and training
       started again passes as good with the same tap
   * - slip
     - fault-free
     - the word moves by two symbols at the 12th tap change and training still passes as
       good with the same tap
   * - half_early, half_late
     - fault-free
     - the half clock rises 200 ps before (after) the word clock, and training passes as
       good with the same tap
   * - unanswered_read
     - fault-free
     - a host read of TX_TAP issued as the phase search begins is not answered; it returns
       0xDEAD within 34 cycles with STATUS bit 12 set, and training, with the answers
       back, passes as good with the same tap
   * - silent_transmit
     - fault-free
     - as unanswered_read with the answers stopped for good; training ends in DONE within
       16 cycles of TIMEOUT_SEARCH x 16 after the search began, with an empty mask, the
       slice failed and every lane flagged for a time-out in the phase search
   * - measure_abort
     - fault-free
     - after training, a MEASURE in PRBS15 with TIMEOUT_CHECK at 2 times out in the middle
       of its count with BIT_ERRORS at 0xFFFF, and a MEASURE in PRBS7 started at once
       counts a whole fresh count (at least 400 cycles) with no error
   * - stopped_transmit
     - fault-free
     - after training the transmit part is stopped, and a MEASURE in each of PRBS7, PRBS15
       and PRBS31 counts 16,384 bit and 8,192 symbol errors (all of CHECK_WORDS) with
       STATUS bits 13 and 14 set
   * - clock_stop
     - fault-free
     - after training the forwarded clock stops in the middle of a MEASURE with
       TIMEOUT_CHECK at 16, which ends in BIT_ERRORS 0xFFFF. With the clock back, the next
       MEASURE counts a whole fresh count (at least 400 cycles) with no error, CHECK_PASS
       set for its lane and STATUS bits 13 and 14 clear
   * - late_answer
     - fault-free
     - as the phase search begins, a host read of TX_LANES is answered 34 cycles late and
       returns 0xDEAD within 34 cycles. A read of TX_CONTROL issued in the same cycle,
       whose own answer takes six cycles, meets the late answer and returns 0x0001, and
       training passes as good with the same tap
   * - status_reads
     - fault-free
     - STATUS is read on every register cycle from START to DONE, every read is answered in
       the next cycle, and training passes as good with the same tap
   * - half_miss
     - fault-free
     - after training the half clock's divider stage misses one pulse. STATUS bit 15 is set
       eight words later, and 2,000 words taken afterwards pass the received-word checks
       with none mispaired
   * - prbs15, prbs31
     - fault-free
     - START with PATTERN 1 (2) runs the adaptation in PRBS15 (PRBS31), which the bench
       confirms from the transmit part, and training passes as good with the same tap. A
       MEASURE in that pattern on the transmit part restarted in it counts no error with
       STATUS bits 13 and 14 clear

The bench prints ``failures`` (failed checks over all cases) and
``calibration_failures_flagged`` (calibration cases whose lane was flagged within its
time-out), and the figures of the last seven cases under their own names.
``benches/logic/tb_reset.sv`` drives every input of both parts, holds reset for four
register cycles and checks every output for unknown bits four cycles after release, and
the bench prints ``unknown_outputs``. The reset test runs in Icarus, because Verilator has
two states and cannot show an unknown output. ``scripts/logic_cells.py`` maps both parts
to the kit's standard cells with yosys, fails on a latch, a logic loop or a net with
several drivers, and prints the cell count.

On the model's tables for its nominal receiver (48 taps, no blocks run behind them) every
case passed (logic bench on commit dfcc5c6, two simulations at once in Verilator).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model's tables
   * - failures
     - 0
   * - calibration_failures_flagged
     - 1
   * - unknown_outputs
     - 0
   * - tap kept in the good case
     - 23
   * - register cycles of the phase search in silent_transmit, against 65,536
     - 65,539
   * - stopped_bit_errors_prbs7, _prbs15, _prbs31
     - 16,384, 16,384, 16,384
   * - stopped_symbol_errors_prbs7, _prbs15, _prbs31
     - 8,192, 8,192, 8,192
   * - clock_stop_timed_out_bit_errors
     - 65,535
   * - clock_stop_fresh_bit_errors, clock_stop_fresh_cycles
     - 0, 436
   * - late_answer_first_read, late_answer_second_read
     - 57,005 (0xDEAD), 1
   * - status_reads, status_read_training_cycles
     - 94,584, 94,584
   * - half_miss_flag, half_miss_mispaired_words
     - 1, 0
   * - prbs15_bit_errors, prbs15_symbol_errors
     - 0, 0
   * - prbs31_bit_errors, prbs31_symbol_errors
     - 0, 0

Lane 0's codes (a0 a1 a2 / b0 b1 b2) after the adaptation in the good case were
-42 -1 40 / -45 -3 37, after the adaptation in PRBS15 -43 -1 40 / -46 -4 37 and in PRBS31
-42 -2 40 / -47 -4 37 (same run).

The bench builds the four tables, compiles the testbench in Verilator and the reset test
in Icarus, runs the good case first for the tap that the other cases must keep, and then
the other eighteen, as many at once as ``--jobs`` allows. Without ``--jobs`` it runs as
many as OMP_NUM_THREADS gives, or one a core when that is not set, so under the sign-off
run, which gives each command bench one core, it runs one simulation at a time. The bench
prints the CPU seconds of its tables, builds, cases and reset test in a comment line.
``--simulator icarus`` runs the training cases in Icarus instead.

With two simulations at once the whole bench took 93 CPU s (logic bench on commit
dfcc5c6), with 28.9 s for the tables, 42.9 s for the builds, nearly all of it the C++
compile of the Verilator model, 21.3 s for the nineteen cases (0.4 to 1.5 s each) and less than
0.1 s for the reset test. The testbench is compiled with its loops rolled
(``--unroll-count 1``), because unrolled they make 21 MB of C++ that took 185 CPU s to
compile.

The same bench in Icarus (``--simulator icarus``, commit dfcc5c6, two simulations at once)
took 1,883 CPU s, of which 1,856 s for the nineteen cases. Both simulators printed the same
tap, failure count, flags and figures in every case. Every line of the nineteen logs is
the same in both, each check with its name, verdict and detail and each lane's codes,
except that a 16-bit lane status printed as ``%02h`` has four digits in Icarus and two in
Verilator (``0x0028`` against ``0x28``). The reset test, the tables and the training trace
were the same too, and the half clock's missed pulse in half_miss reached the gearbox in
both.

Training on the model
~~~~~~~~~~~~~~~~~~~~~

The lane's training (``elam/training.py``) runs the good case on the model's table of one
corner, built from that corner's lane block decks with lane 0 free of spread. On the
decks of typical and slow run at commit 0c4d66a and the logic of commit dfcc5c6 it kept
the same taps as the logic before these changes, and codes within one step of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap, this logic
     - Codes a0 a1 a2 / b0 b1 b2, this logic
     - Tap and codes, logic of commit 0c4d66a
     - Training CPU s
   * - typical
     - 3
     - -45 -2 39 / -45 -3 39
     - 3, -45 -3 39 / -45 -2 39
     - 42
   * - slow
     - 11
     - -44 -5 34 / -44 -6 34
     - 11, -43 -5 34 / -44 -5 34
     - 43

Test bugs
~~~~~~~~~

Two patches under ``tests/faults/`` each break the logic on a copy of the tree, and the
logic bench must fail both. ``make gearbox-zero-fault`` applies the first to a scratch
copy of the tracked files and runs the bench there, and the second is the planted logic
fault of the sign-off configuration. Both were run with the training cases in Verilator,
two simulations at once (logic bench on commit dfcc5c6, the first through
``make gearbox-zero-fault``).

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - failures
     - Failed checks
   * - ``gearbox_zero.patch``
     - the gearbox loads zeros
     - 65
     - the four checks of the received words in each of the sixteen cases that make them,
       and the realignment in half_miss
   * - ``tap_at_window_edge.patch``
     - the search keeps the lower edge of the common window
     - 69
     - the mask, the tap against the reference and its margin and CHECK_PASS in each of the
       sixteen cases that check the trained tap (tap 12 kept), BIT_ERRORS in reset,
       unanswered_read, prbs15 and prbs31, and the PRBS31 MEASURE

.. figure:: img/training.png

   Slicer codes and launch tap of lane 0 during training in the good case of the logic
   bench, on the model's table for its nominal receiver (no blocks run behind it, 48 taps),
   made by ``scripts/plot_training.py`` from the bench's training trace.
