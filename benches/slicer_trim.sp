slicer offset trim by the training rule, then the residual offset at the trimmed code
.include circuits/slicer.sp

.param cm=0.275
.csparam vddv={vdd}
.csparam half={vdd/2}

vsup vdd 0 {vdd}

* slicer clock from a buffer-like source, mid-rail at 0.5 ns plus whole periods
vck ckin 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
xrck ckin ck 0 rppd w=1u l=1.5u

* both inputs at the ctle output common mode through its output impedance; the
* differential source stays at zero during the trim search
vcm cmsrc 0 {cm}
vdp sp cmsrc pulse(0 0 0.6n 30p 30p 10n 20n)
vdn sn cmsrc pulse(0 0 0.6n 30p 30p 10n 20n)
xrp sp inp 0 rppd w=0.5u l=2.8u
xrn sn inn 0 rppd w=0.5u l=2.8u
xcp inp 0 cap_cmim w=7.5u l=7.5u
xcn inn 0 cap_cmim w=7.5u l=7.5u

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

xdut inp inn ck c0 c1 c2 c3 c4 c5 c6 c7 q qb vdd 0 slicer

* thermometer decoder input and wire
xlq q 0 cparasitic c=5f
xlqb qb 0 cparasitic c=3f

.control
set num_threads=1
set noaskquit
setplot const

* untrimmed offset: the differential input where the decision flips at code 0,
* bisected in 10 steps over +-40 mV, each decision after a low one
let low = -0.04
let high = 0.04
let step = 0
while step lt 10
  let middle = (low + high) / 2
  let plus = middle / 2
  let minus = -middle / 2
  alter @vdp[pulse] = [ -0.02 $&plus 0.6n 30p 30p 10n 20n ]
  alter @vdn[pulse] = [ 0.02 $&minus 0.6n 30p 30p 10n 20n ]
  tran 10p 2.4n
  meas tran decision find v(q) at=2.35n > /dev/null
  set verdict = $&decision
  destroy all
  setplot const
  if $verdict gt $&half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let untrimmed = 1000 * (low + high) / 2
if abs(untrimmed) gt 39.9
  echo "untrimmed offset search ran into its window"
  quit 1
end
echo "untrimmed_offset_mv = $&untrimmed"
alter @vdp[pulse] = [ 0 0 0.6n 30p 30p 10n 20n ]
alter @vdn[pulse] = [ 0 0 0.6n 30p 30p 10n 20n ]

* search: each round holds a code for 16 decisions and moves it one step up when
* most were high (the threshold sits below the input) and down otherwise, until
* the majority has changed sign 8 times. Every round starts from the operating point,
* so its count depends on the code alone, and a code met again reuses its count
let counts = vector(256) * 0 - 1
let spans = vector(256) * 0
let code = 0
let changes = 0
let last_sign = 0
let rounds = 0
let failed = 0
while changes lt 8
  let unsigned = code
  if code lt 0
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

  * nine high decisions or eight low ones settle the majority of sixteen, so a
  * round runs its first nine decisions and goes on to sixteen only when they are mixed
  let slot = code + 128
  if counts[slot] lt 0
    let decisions = 9
    while decisions gt 0
      let stop_time = 0.4e-9 + decisions * 1e-9
      tran 20p $&stop_time
      let tally = 0
      let edge = 0
      while edge lt decisions
        let instant = 1.35e-9 + edge * 1e-9
        meas tran decision find v(q) at=$&instant > /dev/null
        if decision gt half
          let tally = tally + 1
        end
        let edge = edge + 1
      end
      set tally_s = $&tally
      destroy all
      setplot const
      let counts[slot] = $tally_s
      let spans[slot] = decisions
      let decisions = 0
      if (spans[slot] lt 16) & (counts[slot] gt 1) & (counts[slot] lt 9)
        let decisions = 16
      end
    end
  end
  let highs = counts[slot]
  let decided = spans[slot]
  set highs_s = $&highs
  set decided_s = $&decided

  let sign = -1
  if $highs_s gt 8
    let sign = 1
  end
  if last_sign ne 0
    if sign ne last_sign
      let changes = changes + 1
    end
  end
  let last_sign = sign
  let rounds = rounds + 1
  echo "round $&rounds code $&code highs $highs_s of $decided_s"
  if changes lt 8
    let code = code + sign
    if (code gt 127) | (code lt -128)
      let failed = 1
      let changes = 8
    end
  end
end

if failed
  echo "trim code reached full scale without a sign change"
  quit 1
end
echo "trim_code = $&code"
echo "trim_rounds = $&rounds"

* residual offset at the trimmed code: the differential input where the decision
* flips, bisected over +-20 mV in steps of 1/1024 of the window, each decision after
* a low one. The search starts over +-5 mV, which are the last eight steps of the wide
* one, and is repeated over +-20 mV if it ends in an edge cell
let window = 0.005
let steps = 8
let pass = 0
while pass lt 2
  let low = -window
  let high = window
  let step = 0
  while step lt steps
    let middle = (low + high) / 2
    let plus = middle / 2
    let minus = -middle / 2
    alter @vdp[pulse] = [ -0.01 $&plus 0.6n 30p 30p 10n 20n ]
    alter @vdn[pulse] = [ 0.01 $&minus 0.6n 30p 30p 10n 20n ]
    tran 10p 2.4n
    meas tran decision find v(q) at=2.35n > /dev/null
    set verdict = $&decision
    destroy all
    setplot const
    if $verdict gt $&half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let pass = 2
  if abs((low + high) / 2) gt (window - 0.00005)
    if window lt 0.01
      let window = 0.02
      let steps = 10
      let pass = 1
    end
  end
end
let residual = 1000 * abs((low + high) / 2)
if residual gt 19.9
  echo "residual offset search ran into its window"
  quit 1
end
echo "residual_offset_mv = $&residual"
.endc
.end
