katslope level shifters: delay, static VDDA current, wake with VDDD absent
* X3 and X4 hold IN high for the static current in the other state.
* Each OUT carries the gates of its three ladder switches (10/0.45, 10/0.45, 2/0.45) and wire, about 50 fF.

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
CL1 out1 0 50f
CL2 out2 0 50f
CL3 out3 0 50f
CL4 out4 0 50f

.control
* no transient fallback for the operating point
optran 1 1 1 0 1u 0
* STATIC CURRENT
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

* DELAY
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

* WAKE WITH VDDD AT 0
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
