slicer threshold dac, three slicers of one phase on the ctle, bisection at each code
.include circuits/rx_front.sp
.include circuits/vref_gen.sp
.include circuits/slicer.sp

.csparam vddv={vdd}
* 1 in the lane bench, which reads only the grid on the line: the full-scale search
* then finds the two end codes alone, and the common-mode searches are left out
.csparam lane_only=0

vsup vdd 0 {vdd}
vss vss 0 0

* forwarded clock held with ckp high, so vref is its common mode
vckp ckpsrc 0 {vddtx/2}
rckp ckpsrc ckp 50
xtermp ckp vss rx_term
vckn cknsrc 0 0
rckn cknsrc ckn 50
xtermn ckn vss rx_term
xvref ckp ckn vref vss vref_gen

* data line from a 50 ohm source, static at each decision
vdata datasrc 0 dc {vddtx/2}
rdata datasrc line 50
xfront line vref inp inn pk0 pk1 cal core vdd vss rx_front
vpk pksrc 0 {vdd}
rpk0 pksrc pk0 1k
rpk1 pksrc pk1 1k
vcal calsrc 0 0
rcal calsrc cal 1k

* static offsets on the ctle outputs: 10 kohm from each output to a source that sits
* at the output's own level unless a common-mode shift or a differential is asked for
vip ipsrc 0 dc 0.3
vin insrc 0 dc 0.3
xrip ipsrc inp vss rppd w=1u l=38u
xrin insrc inn vss rppd w=1u l=38u

* slicer routing, and the other phase's three slicers as their input capacitance
xwinp inp vss cparasitic c=45f
xwinn inn vss cparasitic c=45f

* phase clock through a buffer-like source resistance
vck ckin 0 pulse(0 {vdd} 0.1n 30p 30p 470p 1n)
xrck ckin ck 0 rppd w=1u l=2u
xwck ck vss cparasitic c=15f

* code of the slicer under test, static from the logic
vd0 s0 0 dc 0
vd1 s1 0 dc 0
vd2 s2 0 dc 0
vd3 s3 0 dc 0
vd4 s4 0 dc 0
vd5 s5 0 dc 0
vd6 s6 0 dc 0
vd7 s7 0 dc 0
xr0 s0 c0 0 rppd w=0.5u l=4u
xr1 s1 c1 0 rppd w=0.5u l=4u
xr2 s2 c2 0 rppd w=0.5u l=4u
xr3 s3 c3 0 rppd w=0.5u l=4u
xr4 s4 c4 0 rppd w=0.5u l=4u
xr5 s5 c5 0 rppd w=0.5u l=4u
xr6 s6 c6 0 rppd w=0.5u l=4u
xr7 s7 c7 0 rppd w=0.5u l=4u

* the other two slicers of the phase, one at code 0 and one at an outer code
vlow lo 0 0
vhigh hi 0 {vdd}
vo0 o0 0 dc {vdd}
vo1 o1 0 dc 0
vo2 o2 0 dc {vdd}
vo3 o3 0 dc {vdd}
vo4 o4 0 dc 0
vo5 o5 0 dc {vdd}
vo6 o6 0 dc 0
vo7 o7 0 dc 0

xdut inp inn ck c0 c1 c2 c3 c4 c5 c6 c7 q qb vdd vss slicer
xmiddle inp inn ck lo lo lo lo lo lo lo lo qm qmb vdd vss slicer
xouter inp inn ck o0 o1 o2 o3 o4 o5 o6 o7 qo qob vdd vss slicer

* thermometer decoder inputs and wire
xlq q 0 cparasitic c=4f
xlqb qb 0 cparasitic c=4f
xlqm qm 0 cparasitic c=4f
xlqmb qmb 0 cparasitic c=4f
xlqo qo 0 cparasitic c=4f
xlqob qob 0 cparasitic c=4f

* each run starts from a low decision, so a decision that the comparator does not
* hand to the output latch within its half period reads low rather than at random
.ic v(q)=0

.control
set num_threads=1
set noaskquit
setplot const

* the outputs' own level with the line at vref, then the pin differential per volt of
* the line source, of the differential between the offset sources, and the common
* mode per volt of both offset sources together
op
let level0 = v(vref) * 2
set level0_s = $&level0
destroy all
setplot const
let level0 = $level0_s
alter @vdata[dc] = $&level0
let settle = 0
while settle < 3
  op
  let cm0 = (v(inp) + v(inn)) / 2
  let pin0 = v(inp) - v(inn)
  set cm0_s = $&cm0
  set pin0_s = $&pin0
  destroy all
  setplot const
  let cm0 = $cm0_s
  let pin0 = $pin0_s
  alter @vip[dc] = $&cm0
  alter @vin[dc] = $&cm0
  let settle = settle + 1
end

let probe = level0 + 0.1
alter @vdata[dc] = $&probe
op
let pin_probe = v(inp) - v(inn)
set pin_s = $&pin_probe
destroy all
setplot const
let line_gain = ($pin_s - pin0) / 0.1
alter @vdata[dc] = $&level0

let probe_p = cm0 + 0.5
let probe_n = cm0 - 0.5
alter @vip[dc] = $&probe_p
alter @vin[dc] = $&probe_n
op
let pin_probe = v(inp) - v(inn)
set pin_s = $&pin_probe
destroy all
setplot const
let offset_gain = ($pin_s - pin0) / 1.0

alter @vip[dc] = $&probe_p
alter @vin[dc] = $&probe_p
op
let cm_probe = (v(inp) + v(inn)) / 2
set cm_s = $&cm_probe
destroy all
setplot const
let cm_gain = ($cm_s - cm0) / 0.5
alter @vip[dc] = $&cm0
alter @vin[dc] = $&cm0
let cm0_mv = 1000 * cm0
echo "slicer input common mode $&cm0_mv mV, $&line_gain of the line source and $&offset_gain of the offset sources"
if (line_gain < 0.2) | (offset_gain < 0.01) | (cm_gain < 0.01)
  echo "ctle outputs do not follow the bench sources"
  quit 1
end

* full scale, codes in pairs across the carries, low code first. The differential
* comes from the offset sources, because the ctle alone cannot reach full scale
let codes = vector(25)
let codes[0] = -128
let codes[1] = -127
let codes[2] = -65
let codes[3] = -64
let codes[4] = -33
let codes[5] = -32
let codes[6] = -17
let codes[7] = -16
let codes[8] = -9
let codes[9] = -8
let codes[10] = -2
let codes[11] = -1
let codes[12] = 0
let codes[13] = 1
let codes[14] = 2
let codes[15] = 7
let codes[16] = 8
let codes[17] = 15
let codes[18] = 16
let codes[19] = 31
let codes[20] = 32
let codes[21] = 63
let codes[22] = 64
let codes[23] = 126
let codes[24] = 127
let ncodes = 25
let thresholds = vector(25)

* the two end codes first, each in its half of the full window, the rest inside the
* 20 mV window around the straight line between them, or a narrower one a step from a
* neighbouring code already found. Each window lies on the lattice of the 20 mV window
* around the line, so a threshold inside it is found at the same level, and a search
* that ends in an edge cell is repeated over the next wider window. Code -128 is
* guessed at -369 mV, code 127 at the negative of code -128, and the others in the
* 20 mV window at the line plus the last code's distance from it
let found_at = vector(25) * 0
let visit = vector(25)
let visit[0] = 0
let visit[1] = 24
let slot = 2
while slot < ncodes
  let visit[slot] = slot - 1
  let slot = slot + 1
end

* jobs after the full-scale search: the grid of codes with the line alone, then the
* outer codes with the outputs' common mode 30 mV below and above their own
let grid = vector(13)
let grid[0] = -96
let grid[1] = -48
let grid[2] = 0
let grid[3] = 48
let grid[4] = 96
let grid[5] = -48
let grid[6] = -48
let grid[7] = 48
let grid[8] = 48
let grid[9] = -96
let grid[10] = -96
let grid[11] = 96
let grid[12] = 96
let shifts = vector(13) * 0
let shifts[5] = -1
let shifts[6] = 1
let shifts[7] = -1
let shifts[8] = 1
let shifts[9] = -1
let shifts[10] = 1
let shifts[11] = -1
let shifts[12] = 1
let home = vector(13) * 0
let home[5] = 1
let home[6] = 1
let home[7] = 3
let home[8] = 3
let home[9] = 0
let home[10] = 0
let home[11] = 4
let home[12] = 4
let grid_found = vector(13)
let grid_middle = vector(13)
let njobs = 13 - 8 * lane_only

let slot = 0
let job = 0
let residual = 0
let first_middle = 1
while slot < (ncodes + njobs)
  if lane_only & (slot = 2)
    let slot = ncodes
  end
  let on_line = slot >= ncodes
  if on_line
    let job = slot - ncodes
    let code = grid[job]
  else
    let index = visit[slot]
    let code = codes[index]
  end

  let unsigned = code
  if code < 0
    let unsigned = code + 256
  end
  let rest = unsigned
  let level = (rest % 2) * vddv
  let rest = floor(rest / 2)
  alter @vd0[dc] = $&level
  let level = (rest % 2) * vddv
  let rest = floor(rest / 2)
  alter @vd1[dc] = $&level
  let level = (rest % 2) * vddv
  let rest = floor(rest / 2)
  alter @vd2[dc] = $&level
  let level = (rest % 2) * vddv
  let rest = floor(rest / 2)
  alter @vd3[dc] = $&level
  let level = (rest % 2) * vddv
  let rest = floor(rest / 2)
  alter @vd4[dc] = $&level
  let level = (rest % 2) * vddv
  let rest = floor(rest / 2)
  alter @vd5[dc] = $&level
  let level = (rest % 2) * vddv
  let rest = floor(rest / 2)
  alter @vd6[dc] = $&level
  let level = (rest % 2) * vddv
  alter @vd7[dc] = $&level

  * outer companion at the lane's outer code on the other side of zero, -45 above
  * zero and its complement +44 at or below it. It stays at +44 through the full-scale
  * search, so that its own decisions do not move the steps found there
  let one = vddv
  let zero = 0
  if (code <= 0) | (on_line = 0)
    let one = 0
    let zero = vddv
  end
  alter @vo0[dc] = $&one
  alter @vo1[dc] = $&one
  alter @vo2[dc] = $&zero
  alter @vo3[dc] = $&zero
  alter @vo4[dc] = $&one
  alter @vo5[dc] = $&zero
  alter @vo6[dc] = $&one
  alter @vo7[dc] = $&one

  * a search first narrows its window, without simulating, to 2^sub cells of the
  * window's lattice around a guess. A threshold inside the narrow window is found in the
  * same cell, and a search that ends at an inner edge of it is repeated over the whole
  * window. A guess outside the window only tests the edge cell on its side. Once a
  * guess has failed, the wider windows are searched whole. The common-mode searches
  * are guessed at their home code's level
  let sub = 0
  let guess = 0
  if on_line
    let shift = shifts[job] * 0.03 / cm_gain
    let common = cm0 + shift
    alter @vip[dc] = $&common
    alter @vin[dc] = $&common
    let center = (thresholds[0] + (code + 128) * (thresholds[ncodes - 1] - thresholds[0]) / 255) / 1000
    let width = 0.016
    let iterations = 9
    let sub = 7
    if shifts[job] ne 0
      let center = grid_found[home[job]] / 1000
      let width = 0.006
      let iterations = 7
      let sub = 6
      let guess = grid_middle[home[job]]
    else
      * guess from the full-scale thresholds either side of the code, moved to the line
      * source's scale by two operating points, since the ctle compresses toward full scale.
      * The lane-only form has the end codes alone and guesses on the line between them;
      * a guess changes only which runs find the threshold, not its lattice cell
      let target = center
      if lane_only = 0
        let index = 0
        while codes[index + 1] < code
          let index = index + 1
        end
        let target = (thresholds[index] + (code - codes[index]) * (thresholds[index + 1] - thresholds[index]) / (codes[index + 1] - codes[index])) / 1000
      end
      let guess = target
      let round = 0
      while round < 2
        let drive = level0 + (guess - pin0) / line_gain
        alter @vdata[dc] = $&drive
        op
        let pin_guess = v(inp) - v(inn)
        set pin_guess_s = $&pin_guess
        destroy all
        setplot const
        let guess = guess + target - $pin_guess_s
        let round = round + 1
      end
    end
  else
    let center = -0.3375
    let guess = -0.369
    let sub = 8
    if slot = 1
      let center = 0.3375
      let guess = -thresholds[0] / 1000
      let sub = 7
    end
    let width = 0.1125
    let iterations = 11
    let margin = 0.0003
    if slot > 1
      let center = (thresholds[0] + (code + 128) * (thresholds[ncodes - 1] - thresholds[0]) / 255) / 1000
      let line = center
      let width = 0.01
      let iterations = 8
      let margin = 0.0003
      let guess = line + residual
      let sub = 6
      if first_middle = 1
        let sub = 7
      end
      let step_estimate = (thresholds[ncodes - 1] - thresholds[0]) / 255000
      let cell = 0.02 / 256
      let near = 0
      if index > 0
        if found_at[index - 1] = 1
          if codes[index - 1] = code - 1
            let guess = thresholds[index - 1] / 1000 + step_estimate
            let near = 1
          end
        end
      end
      if index < (ncodes - 1)
        if found_at[index + 1] = 1
          if codes[index + 1] = code + 1
            let guess = thresholds[index + 1] / 1000 - step_estimate
            let near = 1
          end
        end
      end
      if near = 1
        let center = line + cell * floor((guess - line) / cell + 0.5)
        let width = 0.000625
        let iterations = 4
        let sub = 0
      else
        let first_middle = 0
      end
    end
  end

  * the line's searches step the line source, estimated from its gain, and keep the
  * differential read at the pins before each decision, since the ctle compresses
  * toward full scale. The offset sources' network is linear, so their searches keep
  * the differential asked for
  let trusted = 1
  let pass = 0
  while pass < 2
    let low = center - width
    let high = center + width
    let runs = iterations
    let inner_low = 0
    let inner_high = 0
    if (sub > 0) & (sub < iterations)
      let cell = 2 * width / 2^iterations
      let count = sub
      if (guess < low) | (guess > high)
        let count = 1
      end
      let narrow = cell * 2^count
      let start = low + cell * (floor((guess - low) / cell + 0.5) - 2^(count - 1))
      if start < low
        let start = low
      end
      if start > (high - narrow)
        let start = high - narrow
      end
      if start > (low + cell / 2)
        let low = start
        let inner_low = 1
      end
      if (start + narrow) < (high - cell / 2)
        let high = start + narrow
        let inner_high = 1
      end
      let runs = count
    end
    let moved_low = 0
    let moved_high = 0
    let pin_low = low
    let pin_high = high
    let step = 0
    while step < runs
      let middle = (low + high) / 2
      if on_line
        let drive = level0 + (middle - pin0) / line_gain
        alter @vdata[dc] = $&drive
      else
        let drive = (middle - pin0) / offset_gain / 2
        let plus = cm0 + drive
        let minus = cm0 - drive
        alter @vip[dc] = $&plus
        alter @vin[dc] = $&minus
      end
      tran 10p 0.7n
      let last = length(v(q)) - 1
      let decided = v(q)[last] - v(qb)[last]
      let at_pins = v(inp)[0] - v(inn)[0]
      set verdict = $&decided
      set pins_s = $&at_pins
      destroy all
      setplot const
      if $verdict > 0
        let high = middle
        let pin_high = $pins_s
        let moved_high = 1
      else
        let low = middle
        let pin_low = $pins_s
        let moved_low = 1
      end
      let step = step + 1
    end
    let found = (low + high) / 2
    if on_line
      let found = (pin_low + pin_high) / 2
    end
    let pass = 2
    let repeat = 0
    if (inner_low = 1) & (moved_low = 0)
      let repeat = 1
    end
    if (inner_high = 1) & (moved_high = 0)
      let repeat = 1
    end
    if repeat = 1
      let sub = 0
      let trusted = 0
      let pass = 1
    else
      if on_line
        if abs((low + high) / 2 - center) > width * 0.97
          if width < 0.05
            let width = 0.12
            let iterations = 12
            let sub = 8 * trusted
            let pass = 1
          end
        end
      else
        if abs(found - center) > width - margin
          let sub = 0
          if width < 0.005
            let center = line
            let width = 0.01
            let iterations = 8
            let margin = 0.0003
            let pass = 1
          else
            if width < 0.4
              let center = 0
              let width = 0.45
              let iterations = 13
              let pass = 1
            end
          end
        end
      end
    end
  end

  let found = 1000 * found
  if on_line
    let grid_found[job] = found
    let grid_middle[job] = (low + high) / 2
    let shift_mv = 30 * shifts[job]
    echo "code $&code common mode shift $&shift_mv mV threshold_mv $&found from the line"
    if (abs((low + high) / 2 - center) > width * 0.97)
      echo "threshold search on the line ran into its window"
      quit 1
    end
  else
    let thresholds[index] = found
    let found_at[index] = 1
    if slot > 1
      let residual = found / 1000 - line
    end
    echo "code $&code threshold_mv $&found"
  end
  let slot = slot + 1
end
alter @vdata[dc] = $&level0
alter @vip[dc] = $&cm0
alter @vin[dc] = $&cm0

* full-scale figures
if lane_only = 0
  let worst_step = 0
  let monotonic = 1
  let index = 1
  while index < ncodes
    let rise = thresholds[index] - thresholds[index - 1]
    if rise <= 0
      let monotonic = 0
    end
    if codes[index] - codes[index - 1] = 1
      if abs(rise) > worst_step
        let worst_step = abs(rise)
      end
    end
    let index = index + 1
  end
  let top = abs(thresholds[ncodes - 1])
  let bottom = abs(thresholds[0])
  let range = top
  if bottom < top
    let range = bottom
  end
  let lsb = (thresholds[ncodes - 1] - thresholds[0]) / 255
  let offset = thresholds[12]
  let zero_code = -offset / lsb
  echo "dac_range_mv = $&range"
  echo "dac_step_mv = $&worst_step"
  echo "dac_offset_mv = $&offset"
  echo "dac_monotonic = $&monotonic"
  echo "dac_lsb_mv = $&lsb"
  echo "dac_zero_code = $&zero_code"
end

* grid on the line, and the outer thresholds' move with the common mode
let value = grid_found[0]
echo "dac_threshold_m96_mv = $&value"
let value = grid_found[1]
echo "dac_threshold_m48_mv = $&value"
let value = grid_found[2]
echo "dac_threshold_0_mv = $&value"
let value = grid_found[3]
echo "dac_threshold_p48_mv = $&value"
let value = grid_found[4]
echo "dac_threshold_p96_mv = $&value"

* the lane-only form ends with the grid
if lane_only
  quit 0
end
let move_48 = 0
let move_96 = 0
let job = 5
while job < njobs
  let move = abs(grid_found[job] - grid_found[home[job]])
  if abs(grid[job]) < 60
    if move > move_48
      let move_48 = move
    end
  else
    if move > move_96
      let move_96 = move
    end
  end
  let job = job + 1
end
echo "dac_cm_move_mv = $&move_48"
echo "dac_cm_move_96_mv = $&move_96"
.endc
.end
