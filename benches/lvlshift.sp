* kat_lvlshift and kat_lvlshift_on: delay, static VDDA current, and wake with VDDD absent
* Signoff form: signoff supplies models, temperature, {vdd} (VDDA) and {vddd}; the cells are instantiated by name.
* X1 (kat_lvlshift) and X2 (kat_lvlshift_on): IN driven at VDDD levels through 1 kOhm with 1 ns edges.
* X3 and X4, the same cells with IN tied high, give the static current in the other state.
* Each OUT carries 20 fF. Prints:
*   tpd_ns        worst rise or fall delay of X1 and X2, IN at VDDD/2 to OUT at VDDA/2
*   idd_static_na largest VDDA current of the four, IN static (X1, X2 low; X3, X4 high), from .op
*   wake_ok       1 if, with VDDD held at 0 and IN at 0 while VDDA ramps 0 to {vdd} in 10 us,
*                 every kat_lvlshift OUT stays below 10 % and every kat_lvlshift_on OUT above 90 %
*                 of VDDA from the end of the ramp to 30 us

.param wake=0
VDDD vddd 0 {vddd*(1-wake)}
VA1 vdda1 0 pwl(0 {vdd*(1-wake)} 10u {vdd})
VA2 vdda2 0 pwl(0 {vdd*(1-wake)} 10u {vdd})
VA3 vdda3 0 pwl(0 {vdd*(1-wake)} 10u {vdd})
VA4 vdda4 0 pwl(0 {vdd*(1-wake)} 10u {vdd})
VIN drv 0 pwl(0 0 10n 0 11n {vddd*(1-wake)} 40n {vddd*(1-wake)} 41n 0)
RIN drv in 1k
RHI vddd inh 1k
X1 vddd vdda1 0 in out1 kat_lvlshift
X2 vddd vdda2 0 in out2 kat_lvlshift_on
X3 vddd vdda3 0 inh out3 kat_lvlshift
X4 vddd vdda4 0 inh out4 kat_lvlshift_on
CL1 out1 0 20f
CL2 out2 0 20f
CL3 out3 0 20f
CL4 out4 0 20f

.control
* 1. Static VDDA current, supplies up.
op
let i1 = abs(i(VA1)) * 1e9
let i2 = abs(i(VA2)) * 1e9
let i3 = abs(i(VA3)) * 1e9
let i4 = abs(i(VA4)) * 1e9
let il = vector(4)
let il[0] = i1
let il[1] = i2
let il[2] = i3
let il[3] = i4
let idd = vecmax(il)
let o1 = v(out1)
let o2 = v(out2)
let o3 = v(out3)
let o4 = v(out4)
echo detail: op OUT V with IN low $&o1 $&o2 with IN high $&o3 $&o4
echo detail: op VDDA current nA with IN low $&i1 $&i2 with IN high $&i3 $&i4
echo idd_static_na = $&idd

* 2. Delays: IN rises at 10 ns and falls at 40 ns.
tran 2p 80n
meas tran vd find v(vddd) at=5n
meas tran va find v(vdda1) at=5n
let hd = vd/2
let ha = va/2
meas tran r1 trig v(in) val=$&hd rise=1 targ v(out1) val=$&ha rise=1
meas tran f1 trig v(in) val=$&hd fall=1 targ v(out1) val=$&ha fall=1
meas tran r2 trig v(in) val=$&hd rise=1 targ v(out2) val=$&ha rise=1
meas tran f2 trig v(in) val=$&hd fall=1 targ v(out2) val=$&ha fall=1
let dl = vector(4)
let dl[0] = r1
let dl[1] = f1
let dl[2] = r2
let dl[3] = f2
let tpd = vecmax(dl) * 1e9
echo detail: delays s kat_lvlshift rise $&r1 fall $&f1 kat_lvlshift_on rise $&r2 fall $&f2
echo tpd_ns = $&tpd

* 3. Wake: VDDD held at 0, IN at 0, VDDA ramps 0 to vdd in 10 us.
alterparam wake=1
reset
tran 10n 30u
meas tran vaw find v(vdda1) at=30u
meas tran o1max max v(out1) from=10u to=30u
meas tran o3max max v(out3) from=10u to=30u
meas tran o2min min v(out2) from=10u to=30u
meas tran o4min min v(out4) from=10u to=30u
let wok = (o1max lt 0.1*vaw) and (o3max lt 0.1*vaw) and (o2min gt 0.9*vaw) and (o4min gt 0.9*vaw)
echo detail: wake kat_lvlshift OUT at most $&o1max $&o3max V kat_lvlshift_on OUT at least $&o2min $&o4min V with VDDA $&vaw V
echo wake_ok = $&wok
.endc
.end
