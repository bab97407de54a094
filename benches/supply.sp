* supply: current from rail, core supply and reference input, enabled and then disabled, ctrl on the kit's cells
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/monitor.spice
.include ../spice/core.spice
.include ../build/ctrl/ctrl_gates.spice
.param vdd=1.2 vrail=3.3 en_on=1
.option klu

* timeline
* en rises at t_en and falls at t_off. The clock runs at 1 MHz from t_en, at 10 MHz over the
* enabled window (t_on to t_sleep), at 1 MHz while the disabled monitor settles and at 10 MHz
* over the disabled window (t_dis to t_end). The slow stretches shorten the run.
* The disabled window opens 22 us after en falls, because the divider's string takes about
* 15 us to float up to the rail once its switch opens.
.param t_en=1.1u t_on=25.1u t_off=25.8u t_sleep=26.1u t_dis=48.1u t_end=48.8u t_paced=1.2u tmax=4n
.csparam vdd=vdd
.csparam t_en=t_en
.csparam t_on=t_on
.csparam t_sleep=t_sleep
.csparam t_dis=t_dis
.csparam t_end=t_end
.csparam t_paced=t_paced
.csparam tmax=tmax

* supplies
* The supplies are ideal at the pins. Behind a source resistance, the Newton overshoot of the
* cells at a clock edge moved the whole core supply node by hundreds of volts and ended the run in NaN.
vavdd avdd 0 pwl(0 0 1u {vrail})
vdvdd dvdd 0 pwl(0 0 1u {vdd})

* power-up pacing
* vpace has a corner every 5 ns up to t_paced, set in the control section. Each corner is a
* breakpoint, and ngspice opens the stretch after one with a tenth of it, so steps stay under
* 3 ns until the supplies are up and en has risen. A step of 5 ns across supply_ok's release
* sent Newton to NaN in the reset flops.
vpace pace 0 pwl(0 0 1 0)

* reference current
* The pmos mirror has a supply of its own, so that only the iref pin's current counts. It ramps
* with the rail, as a reference on the rail would. At full rail from the start it held iref
* 0.6 V above the ramping avdd and passed the 10 uA into avdd through the drain junction of
* the mirror's input switch. The sink is bounded near 0 V, so it pulls pd no lower than ground
* while refsup is down.
vrefsup refsup 0 pwl(0 0 1u {vrail})
biset pd 0 i=10u*tanh(v(pd)/0.1)
xpd pd pd refsup refsup sg13_hv_pmos w=4u l=2u ng=1
xpo iref_src pd refsup refsup sg13_hv_pmos w=4u l=2u ng=1
viref iref_src iref 0

vvref vref_src 0 1.2
rvref vref_src vref 10k

* bench logic on its own core supply
vbench bdvdd 0 {vdd}

* clock through a kit buffer, its corners set in the control section
vclk clk_src 0 pwl(0 0 1 0)
xbclk clk clk_src bdvdd 0 sg13g2_buf_1

* enable through a kit buffer
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {en_on*vdd} {t_off} {en_on*vdd} {t_off+1n} 0)
ren en_src en_src_r 1k
cen en_src_r 0 50f
xben en en_src_r bdvdd 0 sg13g2_buf_1

* override from power-up with code 16, so that no search runs
vhigh high 0 pwl(0 0 1u {vdd})

* the monitor
xdut avdd dvdd 0 iref vref clk en high high 0 0 0 0 0 rst_n ready trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 imon monitor

* loads
xbrst rst_load rst_n bdvdd 0 sg13g2_buf_1
crst rst_load 0 5f
vimon imon 0 1.0

.control
set num_threads=1

* clock corners
* PULSE and repeating PWL sources now and then miss the corner at the end of a short edge
* (rounding in their period arithmetic), and the step then jumps the whole edge. The clock is
* an explicit PWL with 0.1 ns edges, every corner a breakpoint.
let edge = 0.1n
let n1 = floor((t_on - t_en)/1u + 0.5)
let n2 = floor((t_sleep - t_on)/100n + 0.5)
let n3 = floor((t_dis - t_sleep)/1u + 0.5)
let n4 = floor((t_end - t_dis)/100n + 0.5)
let corners = vector(8*(n1 + n2 + n3 + n4))
let k = 0
foreach stretch 1 2 3 4
  if $stretch eq 1
    let t0 = t_en
    let period = 1u
    let cycles = n1
  end
  if $stretch eq 2
    let t0 = t_on
    let period = 100n
    let cycles = n2
  end
  if $stretch eq 3
    let t0 = t_sleep
    let period = 1u
    let cycles = n3
  end
  if $stretch eq 4
    let t0 = t_dis
    let period = 100n
    let cycles = n4
  end
  let c = 0
  while c lt cycles
    let rise = t0 + period/2 + c*period
    let corners[k] = rise
    let corners[k+1] = 0
    let corners[k+2] = rise + edge
    let corners[k+3] = vdd
    let corners[k+4] = rise + period/2
    let corners[k+5] = vdd
    let corners[k+6] = rise + period/2 + edge
    let corners[k+7] = 0
    let k = k + 8
    let c = c + 1
  end
end
alter @vclk[pwl] = corners

* pacing corners
let n_pace = floor(t_paced/5n + 0.5)
let pace_corners = vector(2*(n_pace + 1))
let k = 0
while k le n_pace
  let pace_corners[2*k] = k*5n
  let pace_corners[2*k+1] = k - 2*floor(k/2)
  let k = k + 1
end
alter @vpace[pwl] = pace_corners

save i(vavdd) i(vdvdd) i(viref) v(rst_n) v(xdut.en_a) v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0)
* Steps are held to tmax (4 ns). Across a slow internal edge, such as bias_ok, a step of 40 ns
* sent Newton off through ctrl, and the retry from that iterate converged with ctrl's flops
* flipped, so the run went on from a wrong state. At 5 ns the run with the rail at 2.7 V
* stopped with "timestep too small" while the bias started.
tran 50n 48.8u 0 $&tmax

* states at the start of the enabled window and the end of the disabled one
meas tran rst_on find v(rst_n) at=25.3u
meas tran en_a_on find v(xdut.en_a) at=25.3u
meas tran en_a_off find v(xdut.en_a) at=48.8u
meas tran b4_on find v(trim_out4) at=25.3u
meas tran b3_on find v(trim_out3) at=25.3u
meas tran b2_on find v(trim_out2) at=25.3u
meas tran b1_on find v(trim_out1) at=25.3u
meas tran b0_on find v(trim_out0) at=25.3u
meas tran b4_off find v(trim_out4) at=48.8u
meas tran b3_off find v(trim_out3) at=48.8u
meas tran b2_off find v(trim_out2) at=48.8u
meas tran b1_off find v(trim_out1) at=48.8u
meas tran b0_off find v(trim_out0) at=48.8u
let code_on = 16*(b4_on gt 0.6) + 8*(b3_on gt 0.6) + 4*(b2_on gt 0.6) + 2*(b1_on gt 0.6) + (b0_on gt 0.6)
let code_off = 16*(b4_off gt 0.6) + 8*(b3_off gt 0.6) + 4*(b2_off gt 0.6) + 2*(b1_off gt 0.6) + (b0_off gt 0.6)

* currents over five clock periods in each window
meas tran ia_on avg i(vavdd) from=25.3u to=25.8u
meas tran id_on avg i(vdvdd) from=25.3u to=25.8u
meas tran ir_on avg i(viref) from=25.3u to=25.8u
meas tran ia_off avg i(vavdd) from=48.3u to=48.8u
meas tran id_off avg i(vdvdd) from=48.3u to=48.8u
meas tran ir_off avg i(viref) from=48.3u to=48.8u
let i_enabled_ua = (ir_on - ia_on - id_on)*1e6
let i_disabled_na = (ir_off - ia_off - id_off)*1e9
print code_on code_off i_enabled_ua i_disabled_na
.endc
.end
