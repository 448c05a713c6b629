* bias_stack.sp   base level replica against the schematic stack, state 0000
.include models.spice
.include sg13g2_stdcell.spice
.include ../../../circuits/inductor.spice
.include ../../../circuits/qaf.spice
.include ../../../circuits/gilbert_vga.spice
.include ../../../circuits/dac.spice
.include ../../../circuits/bias.spice
.include ../../../circuits/wires.spice
.include ../../../circuits/core.spice
.include ../../../circuits/phase_shifter.spice
.options method=gear reltol=1e-4

* ==============================================================================
* Supplies and controls, state 0000, trim code 0
* ==============================================================================
vdd     vdd     0  {vdd}
vddd    vddd    0  {vddd}
virefs  irefs   0  {vdd}
iiref   irefs   iref  dc 100u
vpd     pd      0  0
vsrcp   srcp    0  0  ac 0.5
vsrcn   srcn    0  0  ac 0.5 180
rsrcp   srcp    rfin_p  50
rsrcn   srcn    rfin_n  50
cloadp  rfout_p 0  50f
cloadn  rfout_n 0  50f
vst0    steer0  0  {vddd}
vst1    steer1  0  {vddd}
vst2    steer2  0  {vddd}
vsgi    sign_i  0  0
vsgq    sign_q  0  0
vtr0    trim0   0  0
vtr1    trim1   0  0
vtr2    trim2   0  0
vtr3    trim3   0  0
vtr4    trim4   0  0
xdut vdd vddd 0 rfin_p rfin_n rfout_p rfout_n iref pd steer0 steer1 steer2
+ sign_i sign_q trim0 trim1 trim2 trim3 trim4 phase_shifter

.control
* The AC run goes first, so the figures of the op come last in the log.
ac lin 1 24e9 24e9
let gain_db = db(v(rfout_p) - v(rfout_n))
op

* ==============================================================================
* Replica
* ==============================================================================
let rep_f_vbe = v(xdut.vbase) - v(xdut.xbias.rep_mid)
let rep_l_vbe = v(xdut.xbias.rep_mid) - v(xdut.xbias.rep_foot)
let rep_ic    = @q.xdut.xbias.xqf.qnpn13g2[ic]
let rep_sum   = rep_f_vbe + rep_l_vbe
let foot      = v(xdut.xbias.rep_foot)
let foot_sw   = v(xdut.xbias.foot_sw)
let foot_res  = foot - foot_sw
let mirror_margin_mv = (@n.xdut.xbias.xpr1.nsg13_hv_pmos[vds] - @n.xdut.xbias.xpr1.nsg13_hv_pmos[vdss])*1000
print rep_f_vbe rep_l_vbe rep_ic rep_sum foot foot_res foot_sw v(xdut.vbase) mirror_margin_mv

* ==============================================================================
* Real stack, I cell, full tail
* ==============================================================================
let base_drop = v(xdut.vbase) - v(xdut.ip)
let fol_vbe   = v(xdut.ip) - v(xdut.xcore.xvi.fp)
let fol_ic    = @q.xdut.xcore.xvi.xqfp.qnpn13g2[ic]
let low_vbe   = v(xdut.xcore.xvi.fp) - v(xdut.xcore.xvi.ep)
let low_ic    = @q.xdut.xcore.xvi.xqlp.qnpn13g2[ic]
let low_icd   = low_ic / 4
let re_drop   = v(xdut.xcore.xvi.ep) - v(xdut.xcore.tail_i)
let real_sum  = fol_vbe + low_vbe
let deficit   = real_sum - rep_sum
print base_drop fol_vbe fol_ic low_vbe low_ic low_icd re_drop real_sum deficit

let tail      = v(xdut.xcore.tail_i)
let itail     = -@q.xdut.xcore.xvi.xqlp.qnpn13g2[ie] - @q.xdut.xcore.xvi.xqln.qnpn13g2[ie]
let low_vbc   = v(xdut.xcore.xvi.fp) - v(xdut.xcore.xvi.xp)
let low_vce   = v(xdut.xcore.xvi.xp) - v(xdut.xcore.xvi.ep)
let low_vc    = v(xdut.xcore.xvi.xp)
let fol_vce   = v(xdut.xcore.vcf) - v(xdut.xcore.xvi.fp)
let fol_vbc   = v(xdut.ip) - v(xdut.xcore.vcf)
let quad_vce  = v(rfout_n) - v(xdut.xcore.xvi.xp)
let quad_vbc  = v(xdut.sip) - v(rfout_n)
let idd       = -i(vdd)
print tail itail low_vbc low_vce low_vc fol_vce fol_vbc quad_vce quad_vbc v(xdut.ndac) idd

* ==============================================================================
* DAC units and steering switches
* ==============================================================================
* Every group steers to tail_i in state 0000. The units of one group share
* gate, source and drain, so one unit a group stands for all.
show n.xdut.xcore.xdac.xu01.nsg13_hv_nmos n.xdut.xcore.xdac.xu15.nsg13_hv_nmos n.xdut.xcore.xdac.xu41.nsg13_hv_nmos : ids vgs vds vdss vth
show n.xdut.xcore.xdac.xsi2a.nsg13_lv_nmos n.xdut.xcore.xdac.xsi2b.nsg13_lv_nmos n.xdut.xbias.xsfoot.nsg13_hv_nmos : ids vgs vds vdss vth
let sink_vds    = v(xdut.xcore.xdac.g2)
let sink_vdss   = @n.xdut.xcore.xdac.xu41.nsg13_hv_nmos[vdss]
let switch_drop = tail - sink_vds
print sink_vds sink_vdss switch_drop
.include ../../../benches/blocks/sink_margin.ctl
print ac1.gain_db
.endc
.end
