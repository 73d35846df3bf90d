ALSIS ring oscillator: frequency, supply slope, current and clock edges

.param vlo={vdd-0.05} vhi={vdd+0.05}
Vdd  vdd  0 {vdd}
Vlo  vlo  0 {vlo}
Vhi  vhi  0 {vhi}
Ven   en   0 PWL(0 0 100n 0 110n {vdd})
Venlo enlo 0 PWL(0 0 100n 0 110n {vlo})
Venhi enhi 0 PWL(0 0 100n 0 110n {vhi})
* the middle copy gives f, current and edges; the outer two, 50 mV either side, d ln f / dVDD
Xmid vdd 0 en   clk   alsis_ring
Xlo  vlo 0 enlo clklo alsis_ring
Xhi  vhi 0 enhi clkhi alsis_ring
* logic clock pins and wire (estimate)
Cmid clk   0 50f
Clo  clklo 0 50f
Chi  clkhi 0 50f

.control
set num_threads=1
save v(clk) v(clklo) v(clkhi) i(vdd) v(vdd) v(vlo) v(vhi)
* 14 periods at ss's 0.38 MHz fit in 40 us; a 20 ns step resolves the period to < 0.1 %
tran 20n 40u 0 20n
let vm = v(vdd)[0] / 2
let vml = v(vlo)[0] / 2
let vmh = v(vhi)[0] / 2
meas tran ta when v(clk)=vm rise=3
meas tran tb when v(clk)=vm rise=8
meas tran tla when v(clklo)=vml rise=3
meas tran tlb when v(clklo)=vml rise=8
meas tran tha when v(clkhi)=vmh rise=3
meas tran thb when v(clkhi)=vmh rise=8
* mean over 5 periods, edge stage included
meas tran iavg avg i(vdd) from=ta to=tb
let period = (tb - ta) / 5
let flo = 5 / (tlb - tla)
let fhi = 5 / (thb - tha)
let f_mhz = 1e-6 / period
let period_us = period * 1e6
let sf_per_v = ln(fhi / flo) / 0.1
let idd_ua = -iavg * 1e6
echo "f_mhz = $&f_mhz"
echo "period_us = $&period_us"
echo "sf_per_v = $&sf_per_v"
echo "idd_ua = $&idd_ua"
* second run: the first two CLK periods at a 0.1 ns step, for the 10..90 % edge times
let tstop = tb - 5.8 * period
set tstop = "$&tstop"
tran 0.1n $tstop 0 0.1n
let v10 = v(vdd)[0] * 0.1
let v90 = v(vdd)[0] * 0.9
meas tran tr1 when v(clk)=v10 rise=2
meas tran tr2 when v(clk)=v90 rise=2
meas tran tf1 when v(clk)=v90 fall=1
meas tran tf2 when v(clk)=v10 fall=1
let t_rise_ns = (tr2 - tr1) * 1e9
let t_fall_ns = (tf2 - tf1) * 1e9
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
.endc
.end
