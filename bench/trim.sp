* trim.sp   restorer, duty trim and duty detector at one corner
* ----------------------------------------------------------------------------
* Ring taps are pulses with ring-like edges (150 ps at 800 MHz, 300 ps at
* 400 MHz) behind 500 ohm. Each chain drives the 200 fF clock tree and its
* own duty detector. The detector's decisions are in dcd.sp.
* ----------------------------------------------------------------------------

.param t8 = 1.25n
.param t4 = 2.5n
.option method=trap noinit

* supplies
Vsup  vdd  0 {vdd}
V8    vdd8 0 {vdd}

* ring taps
Vph8  ph8  0 pulse(0.05 1.75 0.3n 150p 150p {t8/2-150p} {t8})
Rph8a ph8  pa8  500
Rph8b ph8  pb8  500
Vph4  ph4  0 pulse(0.05 1.75 0.3n 300p 300p {t4/2-300p} {t4})
Rph4a ph4  pa4  500
Rph4b ph4  pb4  500
Vph4f ph4f 0 pulse(0.05 0.05 0.3n 300p 300p 950p 2.5n)
Rph4c ph4f pc4  500
Rph4d ph4f pd4  500

* trim code
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vfine   fine   0 0
Vcoarse coarse 0 {vdd}

* 800 MHz chain, fine range
Xr8  vdd8 0 pa8 pb8 div8 out8 restore
Cd8  div8 0 10f
Xo8  vdd8 0 out8 b0 b1 b2 b3 b4 fine clk8 obuf
Cl8  clk8 0 200f
Xd8  vdd 0 clk8 0 dd8 dcd

* 400 MHz chain, coarse range
Xr4  vdd 0 pa4 pb4 div4 out4 restore
Cd4  div4 0 10f
Xo4  vdd 0 out4 b0 b1 b2 b3 b4 coarse clk4 obuf
Cl4  clk4 0 200f
Xd4  vdd 0 clk4 0 dd4 dcd

* 400 MHz chain, fine range
Xr4f vdd 0 pc4 pd4 div4f out4f restore
Cd4f div4f 0 10f
Xo4f vdd 0 out4f b0 b1 b2 b3 b4 fine clk4f obuf
Cl4f clk4f 0 200f

.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
op
setplot const
let vs   = op1.v(vdd)
let vmid = vs / 2
let v20  = 0.2 * vs
let v80  = 0.8 * vs
let bad  = 0
let edge_ps  = -1
let power_mw = -1

* ----------------------------------------------------------------------------
* Trim sweep
* ----------------------------------------------------------------------------
let duty8  = vector(32)
let duty4  = vector(32)
let duty4f = vector(32)
let code = 0
while code < 32
  let bit = code
  alter vb0 dc = vs * (bit % 2)
  let bit = floor(bit / 2)
  alter vb1 dc = vs * (bit % 2)
  let bit = floor(bit / 2)
  alter vb2 dc = vs * (bit % 2)
  let bit = floor(bit / 2)
  alter vb3 dc = vs * (bit % 2)
  let bit = floor(bit / 2)
  alter vb4 dc = vs * (bit % 2)
  if code = 0 | code = 16 | code = 31
    alter @vph4f[pulse] = [ 0.05 1.75 0.3n 300p 300p 950p 2.5n ]
  else
    alter @vph4f[pulse] = [ 0.05 0.05 0.3n 300p 300p 950p 2.5n ]
  end
  tran 10p 7.3n 0 10p

  let tr = -1
  let tf = -1
  let tn = -1
  meas tran tr when v(clk8)=vmid rise=1 td=2n
  meas tran tf when v(clk8)=vmid fall=1 td=2n
  meas tran tn when v(clk8)=vmid rise=2 td=2n
  if tr < 0 | tf < 0 | tn < 0
    let bad = bad + 1
  end
  let high = tf - tr
  if high < 0
    let high = high + tn - tr
  end
  let duty8[code] = 100 * high / (tn - tr)

  if code = 16
    let ta = -1
    let tb = -1
    let tc = -1
    let te = -1
    let isup = 1
    let tw = tr - 100p
    meas tran ta when v(clk8)=v20 rise=1 td=$&tw
    meas tran tb when v(clk8)=v80 rise=1 td=$&tw
    let tw = tf - 100p
    meas tran tc when v(clk8)=v80 fall=1 td=$&tw
    meas tran te when v(clk8)=v20 fall=1 td=$&tw
    meas tran isup avg i(v8) from=2n to=7n
    if ta < 0 | tb < 0 | tc < 0 | te < 0 | isup > 0
      let bad = bad + 1
    end
    let edge_ps = 1e12 * (tb - ta)
    if te - tc > tb - ta
      let edge_ps = 1e12 * (te - tc)
    end
    let power_mw = -1e3 * isup * vs
  end

  let tr = -1
  let tf = -1
  let tn = -1
  meas tran tr when v(clk4)=vmid rise=1 td=2n
  meas tran tf when v(clk4)=vmid fall=1 td=2n
  meas tran tn when v(clk4)=vmid rise=2 td=2n
  if tr < 0 | tf < 0 | tn < 0
    let bad = bad + 1
  end
  let high = tf - tr
  if high < 0
    let high = high + tn - tr
  end
  let duty4[code] = 100 * high / (tn - tr)

  if code = 0 | code = 16 | code = 31
    let tr = -1
    let tf = -1
    let tn = -1
    meas tran tr when v(clk4f)=vmid rise=1 td=2n
    meas tran tf when v(clk4f)=vmid fall=1 td=2n
    meas tran tn when v(clk4f)=vmid rise=2 td=2n
    if tr < 0 | tf < 0 | tn < 0
      let bad = bad + 1
    end
    let high = tf - tr
    if high < 0
      let high = high + tn - tr
    end
    let duty4f[code] = 100 * high / (tn - tr)
  end

  let code = code + 1
end

* range from the midpoint code and largest step
setplot const
let down = duty8[16] - duty8[0]
let up   = duty8[31] - duty8[16]
let trim_range_800_pct = up
if down < up
  let trim_range_800_pct = down
end
let down = duty4[16] - duty4[0]
let up   = duty4[31] - duty4[16]
let trim_range_400_pct = up
if down < up
  let trim_range_400_pct = down
end
let down = duty4f[16] - duty4f[0]
let up   = duty4f[31] - duty4f[16]
let fine_range_400_pct = up
if down < up
  let fine_range_400_pct = down
end
let trim_step_800_pct   = vecmax(abs(duty8[1,31] - duty8[0,30]))
let trim_step_400_pct   = vecmax(abs(duty4[1,31] - duty4[0,30]))
let least_step_800_pct  = vecmin(duty8[1,31] - duty8[0,30])
let least_step_400_pct  = vecmin(duty4[1,31] - duty4[0,30])
let untrimmed_800_pct   = duty8[16]
let untrimmed_400_pct   = duty4[16]
print duty8 duty4 duty4f

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if bad > 0
  echo "trim: $&bad measurements failed"
  quit 1
end
print trim_range_800_pct trim_step_800_pct trim_range_400_pct trim_step_400_pct
print fine_range_400_pct least_step_800_pct least_step_400_pct
print edge_ps untrimmed_800_pct untrimmed_400_pct power_mw
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc
.end
