slicer threshold ladders at dc, gate differential of the threshold pair at every code
.include circuits/slicer.sp

.param cm=0.3
.csparam vddv={vdd}

vsup vdd 0 {vdd}
vss vss 0 0

* inputs at the ctle's output common mode through its output resistance
vcm cmsrc 0 {cm}
xrp cmsrc inp 0 rppd w=0.5u l=2.8u
xrn cmsrc inn 0 rppd w=0.5u l=2.8u
xcp inp 0 cap_cmim w=7.5u l=7.5u
xcn inn 0 cap_cmim w=7.5u l=7.5u

* clock held low, the integrators in reset, through the clock buffer's resistance
vck ckin 0 dc 0
xrck ckin ck 0 rppd w=1u l=1.5u

* code from the logic through its output resistance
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

xslicer inp inn ck c0 c1 c2 c3 c4 c5 c6 c7 q qb vdd vss slicer

* thermometer decoder inputs and wire
xlq q 0 cparasitic c=4f
xlqb qb 0 cparasitic c=4f

.control
set num_threads=1
set noaskquit
setplot const

* codes in two's complement, d0 first, from -128 up. The threshold rises with g2 - g1
let ncodes = 256
let gates = vector(256) * 0
let count = 0
let code = -128
while count < ncodes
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

  op
  let gates[count] = 1000 * (v(xslicer.g2) - v(xslicer.g1))
  destroy all
  setplot const
  let differential = gates[count]
  echo "code $&code gate differential $&differential mV"
  let code = code + 1
  let count = count + 1
end
if count ne ncodes
  echo "ladder loop ended after $&count codes"
  quit 1
end

* a step must rise by more than 1 uV, so that two codes at equal levels cannot pass
* on the operating point's own error
let monotonic = 1
let smallest = gates[1] - gates[0]
let largest = smallest
let index = 1
while index < ncodes
  let step = gates[index] - gates[index - 1]
  if step <= 0.001
    let monotonic = 0
  end
  if step < smallest
    let smallest = step
  end
  if step > largest
    let largest = step
  end
  let index = index + 1
end
let bottom = gates[0]
let top = gates[ncodes - 1]
echo "dac_monotonic = $&monotonic"
echo "ladder_step_min_mv = $&smallest"
echo "ladder_step_max_mv = $&largest"
echo "ladder_bottom_mv = $&bottom"
echo "ladder_top_mv = $&top"
.endc
.end
