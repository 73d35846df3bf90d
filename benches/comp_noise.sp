* comp_noise: input-referred noise of alsis_comp and the trip-time jitter it causes

* sparse solver: KLU breaks .noise here
.options sparse
.param vcm = {vdd - 0.8}

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Ven  en  0 {vdd}
* NB: an ideal 100 nA sink into the reference's diode nfet W=1 L=4, from its own supply
Vnbs vnbs 0 {vdd}
Inb  vnbs nb 100n
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INN at the typical VREF, VDD - 0.8 V
Vinn inn 0 {vcm}
Vdif inp inn DC 0 AC 1
Xdut vdd vss en inp inn nb out alsis_comp
Cout out 0 5f

.control
set num_threads=1
* INP - INN where X meets its balance level XD: the linear point at the trip
dc vdif -3m 3m 1u
let bal = v(xdut.x) - v(xdut.xd)
meas dc vd_trip when bal=0 cross=1
* the loop and noise plots see vectors of the const plot
setplot const
let vdt = dc1.vd_trip
alter vdif dc = $&vdt
op
* the band a decision sees, 1/t_trip to 1/(2 t_comp): slow ramp (5 ms, t_comp ~1.3 us), then fast
* (25 us, ~0.4 us)
noise v(xdut.x) vdif dec 50 200 400k
noise v(xdut.x) vdif dec 50 40k 1.25meg
setplot const
let xbal = op1.v(xdut.x) - op1.v(xdut.xd)
let vn_slow = noise2.inoise_total
let vn_fast = noise4.inoise_total
let vn_slow_uv = vn_slow*1e6
let vn_fast_uv = vn_fast*1e6
* sigma_t = v_n / (dV/dt) at 200 V/s and 40 kV/s; as temperature, over t_trip * B, B = 0.06 /K
let jit_slow_ns = vn_slow/200*1e9
let jit_fast_ps = vn_fast/40e3*1e12
let sigma_t_slow_mc = vn_slow/200/5e-3/0.06*1000
let sigma_t_fast_mc = vn_fast/40e3/25e-6/0.06*1000
let xoff_mv = xbal*1000
echo "noise_op_x_minus_xd_mv = $&xoff_mv"
echo "vn_slow_uv = $&vn_slow_uv"
echo "vn_fast_uv = $&vn_fast_uv"
echo "jitter_slow_ns = $&jit_slow_ns"
echo "jitter_fast_ps = $&jit_fast_ps"
echo "noise_temp_slow_mc = $&sigma_t_slow_mc"
echo "noise_temp_fast_mc = $&sigma_t_fast_mc"
.endc
.end
