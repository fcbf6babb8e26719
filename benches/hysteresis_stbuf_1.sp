hysteresis of hitmr_stbuf_1: input ramped up and down, thresholds where X crosses half of VDD

.param tramp = 20u

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0 {tramp} {vdd} {2 * tramp} 0)
xdut x a vdd vss hitmr_stbuf_1
cload x 0 2f

* reltol=1e-4 and trtol=0.01 hold each step through the regenerative snap of y1 to tens of mV,
* because with longer steps a Newton iterate can run off to a NaN in the PSP junction model and
* the run stops with a time step too small
.option reltol=1e-4 trtol=0.01
.tran 20n {2 * tramp} 0 20n

.control
run
let supply = v(vdd)[0]
let half = supply / 2
meas tran vih_v find v(a) when v(x)=$&half rise=1
meas tran vil_v find v(a) when v(x)=$&half fall=1
let vih_pct = 100 * vih_v / supply
let vil_pct = 100 * vil_v / supply
let width_pct = vih_pct - vil_pct
let vih_mv = 1000 * vih_v
let vil_mv = 1000 * vil_v
echo "vih_pct = $&vih_pct"
echo "vil_pct = $&vil_pct"
echo "width_pct = $&width_pct"
echo "vih_mv = $&vih_mv"
echo "vil_mv = $&vil_mv"
.endc

.end
