slicer threshold dac, bisection on the differential input at each code
.include circuits/slicer.sp

.param cm=0.275
.csparam vddv={vdd}
.csparam cmv={cm}

vsup vdd 0 {vdd}

* clock through a buffer-like source resistance
vck ckin 0 pulse(0 {vdd} 0.1n 30p 30p 470p 1n)
xrck ckin ck 0 rppd w=1u l=2u

* ctle output impedance
vp sp 0 dc {cm}
vn sn 0 dc {cm}
xrp sp inp 0 rppd w=0.5u l=2.8u
xrn sn inn 0 rppd w=0.5u l=2.8u
xcp inp 0 cap_cmim w=7.5u l=7.5u
xcn inn 0 cap_cmim w=7.5u l=7.5u

* static code from the logic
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

xdut inp inn ck c0 c1 c2 c3 c4 c5 c6 c7 q qb vdd 0 slicer

* demultiplexer input
xlq q 0 cparasitic c=4f
xlqb qb 0 cparasitic c=4f

* each run starts from a low decision, so a decision that the comparator does not
* hand to the output latch within its half period reads low rather than at random
.ic v(q)=0

.control
set num_threads=1
set noaskquit
setplot const

* codes in pairs across the carries, low code first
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

* the two end codes first, each in its half of the full window, the rest inside a
* window around the straight line between them, or a narrower one a step from a
* neighbouring code already found. Each window lies on the lattice of the 20 mV window
* around the line, so a threshold inside it is found at the same level, and a search
* that ends in an edge cell is repeated over the next wider window
let found_at = vector(25) * 0
let visit = vector(25)
let visit[0] = 0
let visit[1] = 24
let slot = 2
while slot < ncodes
  let visit[slot] = slot - 1
  let slot = slot + 1
end

let slot = 0
while slot < ncodes
  let index = visit[slot]
  let code = codes[index]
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
  let rest = floor(rest / 2)
  alter @vd7[dc] = $&level

  let center = -0.3375
  if slot = 1
    let center = 0.3375
  end
  let width = 0.1125
  let iterations = 11
  let margin = 0.0003
  if slot > 1
    let center = (thresholds[0] + (code + 128) * (thresholds[ncodes - 1] - thresholds[0]) / 255) / 1000
    let line = center
    let width = 0.0025
    let iterations = 6
    let margin = 0.0001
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
    end
  end
  let pass = 0
  while pass < 2
    let low = center - width
    let high = center + width
    let step = 0
    while step < iterations
      let middle = (low + high) / 2
      let plus = cmv + middle / 2
      let minus = cmv - middle / 2
      alter @vp[dc] = $&plus
      alter @vn[dc] = $&minus
      tran 5p 0.7n
      let last = length(v(q)) - 1
      let decided = v(q)[last] - v(qb)[last]
      set verdict = $&decided
      destroy all
      setplot const
      if $verdict > 0
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let found = (low + high) / 2
    let pass = 2
    if abs(found - center) > width - margin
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
  let found = 1000 * found
  let thresholds[index] = found
  let found_at[index] = 1
  echo "code $&code threshold_mv $&found"
  let slot = slot + 1
end

* figures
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
.endc
.end
