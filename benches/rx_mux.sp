* rx_mux testbench, behind the decision registers

* supplies, the mux on its own
Vdd vdd 0 {vdd}
Vmux vmux 0 {vdd}

* 400 MHz clock with 50 ps edges, through the bench buffer
Vclk clk_src 0 PWL(0 0 0.475n 0 0.525n {vdd} 1.725n {vdd} 1.775n 0 2.975n 0) r=0.475n
Xclkbuf clk clk_src vdd 0 sg13g2_buf_8

* sel from the clock generator, its other outputs loaded as in the clkgen testbench
Vtm tm 0 0
Xgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd 0 clkgen
Ctrk1 trk1 0 10f
Cline1 trk1_line 0 5f
Ctap1 trk1_tap 0 5f
Cshr1 shr1 0 5f
Cev1 ev1 0 15f
Ctrk2 trk2 0 10f
Cline2 trk2_line 0 5f
Ctap2 trk2_tap 0 5f
Cshr2 shr2 0 5f
Cev2 ev2 0 15f
Cwsel sel 0 3f

* decisions 0.5 ns after the sampling edge, q1 after falling and q2 after rising clk edges
Vq1 q1_src 0 PWL(0n 0 17.225n 0 17.275n {vdd} 19.725n {vdd} 19.775n 0 32.225n 0 32.275n {vdd}
+ 37.225n {vdd} 37.275n 0 47.225n 0 47.275n {vdd} 52.225n {vdd} 52.275n 0)
Vq2 q2_src 0 PWL(0n 0 8.475n 0 8.525n {vdd} 10.975n {vdd} 11.025n 0 15.975n 0 16.025n {vdd}
+ 18.475n {vdd} 18.525n 0 23.475n 0 23.525n {vdd} 28.475n {vdd} 28.525n 0 30.975n 0 31.025n {vdd}
+ 35.975n {vdd} 36.025n 0 38.475n 0 38.525n {vdd} 40.975n {vdd} 41.025n 0 43.475n 0 43.525n {vdd}
+ 50.975n {vdd} 51.025n 0 55.975n 0 56.025n {vdd})
Xq1buf q1 q1_src vdd 0 sg13g2_buf_1
Xq2buf q2 q2_src vdd 0 sg13g2_buf_1

Xreg q1 q2 clk f1 f2 vdd 0 rx_reg
Xmux f1 f2 sel dout vmux 0 rx_mux
Cwdout dout 0 5f
Xclk_b clk_b clk vdd 0 sg13g2_inv_1
Xtake_rise taken_rise clk dout vdd vdd 0 sg13g2_dfrbpq_1
Xtake_fall taken_fall clk_b dout vdd vdd 0 sg13g2_dfrbpq_1

* A weak shunt on every node helps the operating point of the latches at the slow corner.
.option rshunt=1e10

.save v(vdd) v(clk) v(sel) v(q1) v(q2) v(dout) i(Vmux)
.control
set num_threads=1
tran 5p 66.25n
let vsup = v(vdd)[0]
let half = vsup/2

* list the bits, bit k sampled at the clk edge near 0.5 ns + k 1.25 ns, rising for even k
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 1 1 0 0 0 0 1 0 1 0
let latency = 3.85*1.25e-9
let first = 2
let count = 48

* compare dout with each bit at the fixed latency, and time each dout edge
let errors = 0
let early = 1
let late = 0
let k = first
while k < count
  let search = (0.5 + 1.25*k - 0.3)*1e-9
  unlet edge
  meas tran edge when v(clk)=$&half cross=1 td=$&search
  let strobe = edge + latency
  unlet level
  meas tran level find v(dout) at=$&strobe
  let decided = level gt half
  if decided ne bits[k]
    let errors = errors + 1
  end
  if bits[k] ne bits[k-1]
    let from = edge + 3*1.25e-9 - 0.1e-9
    unlet change
    meas tran change when v(dout)=$&half cross=1 td=$&from
    let delay = change - edge
    if delay < early
      let early = delay
    end
    if delay > late
      let late = delay
    end
  end
  let k = k + 1
end
let dout_early_ns = early*1e9
let dout_late_ns = late*1e9
let latency_ns = latency*1e9
let margin_ps = (latency - late)*1e12
if (early + 1.25e-9 - latency)*1e12 < margin_ps
  let margin_ps = (early + 1.25e-9 - latency)*1e12
end
echo "errors = $&errors"
echo "latency_ns = $&latency_ns"
echo "dout_early_ns = $&dout_early_ns"
echo "dout_late_ns = $&dout_late_ns"
echo "margin_ps = $&margin_ps"

* count dout crossings at 20, 50 and 80 % against the bit changes, so that a runt pulse shows
let start = (0.5 + 1.25*first)*1e-9 + latency
let stop = (0.5 + 1.25*(count - 1))*1e-9 + latency
let expected = 0
let k = first
while k < count - 1
  if bits[k] ne bits[k+1]
    let expected = expected + 1
  end
  let k = k + 1
end
set supply = $&vsup
set window_start = $&start
set window_stop = $&stop
set changes = $&expected
linearize v(dout)
let t = time
let inside = (t ge $window_start) and (t le $window_stop)
let size = length(t)
let last = size - 1
let before = size - 2
let glitches = 0
foreach fraction 0.2 0.5 0.8
  let above = v(dout) gt $fraction*$supply
  let crossings = mean(abs(above[1,$&last] - above[0,$&before])*inside[1,$&last])*(size - 1)
  let glitches = glitches + abs(crossings - $changes)
end
echo "glitches = $&glitches"

* average the supply power over the compared bits
setplot tran1
meas tran current avg i(Vmux) from=$window_start to=$window_stop
let power_uw = -current*vsup*1e6
echo "power_uw = $&power_uw"
.endc

.end
