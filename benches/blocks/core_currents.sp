core_currents: largest DC branch currents of the core over every state
* ==============================================================================
* core_currents.sp   largest branch currents of the core, schematic
* ==============================================================================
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

* ------------------------------------------------------------------------------
* Supplies and controls, trim code 0
* ------------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vddd    vddd    0  {vddd}
virefs  irefs   0  {vdd}
iiref   irefs   iref  dc 100u
vpd     pd      0  0
vsrcp   srcp    0  0
vsrcn   srcn    0  0
rsrcp   srcp    rfin_p  50
rsrcn   srcn    rfin_n  50
cloadp  rfout_p 0  50f
cloadn  rfout_n 0  50f
vst0    steer0  0  0
vst1    steer1  0  0
vst2    steer2  0  0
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
set noaskquit
op
let vh = v(vddd)
set s_vh = $&vh
setplot const

* ------------------------------------------------------------------------------
* Branches, in mA
* ------------------------------------------------------------------------------
* Units of one group share gate, source and drain, so xu01, xu15 and xu41
* stand for groups 0, 1 and 2. A group's current is read at its drain node,
* through both lower switches. Every figure starts at -1, so a device name
* that the simulator does not know stays negative and fails the run. Only
* the plot of a converged op holds v(vdd), so a failed op leaves c[0] at -1.
let nfig = 62
let best = vector(nfig) * 0
let k = 0
while k < 32
  let word = floor(k / 4)
  let s2 = floor(word / 4)
  let s1 = floor(word / 2) - 2 * s2
  let s0 = word - 2 * floor(word / 2)
  let si = floor((k - 4 * word) / 2)
  let sq = k - 4 * word - 2 * si
  let lv = vector(5)
  let lv[0] = s0 * $s_vh
  let lv[1] = s1 * $s_vh
  let lv[2] = s2 * $s_vh
  let lv[3] = si * $s_vh
  let lv[4] = sq * $s_vh
  alter vst0 dc = lv[0]
  alter vst1 dc = lv[1]
  alter vst2 dc = lv[2]
  alter vsgi dc = lv[3]
  alter vsgq dc = lv[4]
  op
  let c = vector(nfig) * 0 - 1

  * DAC units, groups, switches and tails
  let c[0]  = abs(@n.xdut.xcore.xdac.xu01.nsg13_hv_nmos[ids]) + 0 * v(vdd)
  let c[1]  = abs(@n.xdut.xcore.xdac.xu15.nsg13_hv_nmos[ids])
  let c[2]  = abs(@n.xdut.xcore.xdac.xu41.nsg13_hv_nmos[ids])
  let c[3]  = abs(@n.xdut.xcore.xdac.xsi0b.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac.xsq0b.nsg13_lv_nmos[ids])
  let c[4]  = abs(@n.xdut.xcore.xdac.xsi1b.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac.xsq1b.nsg13_lv_nmos[ids])
  let c[5]  = abs(@n.xdut.xcore.xdac.xsi2b.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdac.xsq2b.nsg13_lv_nmos[ids])
  let c[6]  = abs(@n.xdut.xcore.xdac.xsi0a.nsg13_lv_nmos[ids])
  let c[7]  = abs(@n.xdut.xcore.xdac.xsi0b.nsg13_lv_nmos[ids])
  let c[8]  = abs(@n.xdut.xcore.xdac.xsq0a.nsg13_lv_nmos[ids])
  let c[9]  = abs(@n.xdut.xcore.xdac.xsq0b.nsg13_lv_nmos[ids])
  let c[10] = abs(@n.xdut.xcore.xdac.xsi1a.nsg13_lv_nmos[ids])
  let c[11] = abs(@n.xdut.xcore.xdac.xsi1b.nsg13_lv_nmos[ids])
  let c[12] = abs(@n.xdut.xcore.xdac.xsq1a.nsg13_lv_nmos[ids])
  let c[13] = abs(@n.xdut.xcore.xdac.xsq1b.nsg13_lv_nmos[ids])
  let c[14] = abs(@n.xdut.xcore.xdac.xsi2a.nsg13_lv_nmos[ids])
  let c[15] = abs(@n.xdut.xcore.xdac.xsi2b.nsg13_lv_nmos[ids])
  let c[16] = abs(@n.xdut.xcore.xdac.xsq2a.nsg13_lv_nmos[ids])
  let c[17] = abs(@n.xdut.xcore.xdac.xsq2b.nsg13_lv_nmos[ids])
  let c[18] = c[6] + c[10] + c[14]
  let c[19] = c[8] + c[12] + c[16]

  * I cell, then Q cell: tail, followers, sinks, lower pair, quad
  let c[20] = abs(@q.xdut.xcore.xvi.xqlp.qnpn13g2[ie] + @q.xdut.xcore.xvi.xqln.qnpn13g2[ie])
  let c[21] = abs(@q.xdut.xcore.xvi.xqfp.qnpn13g2[ic])
  let c[22] = abs(@q.xdut.xcore.xvi.xqfp.qnpn13g2[ie])
  let c[23] = abs(@q.xdut.xcore.xvi.xqfn.qnpn13g2[ic])
  let c[24] = abs(@q.xdut.xcore.xvi.xqfn.qnpn13g2[ie])
  let c[25] = abs(@n.xdut.xcore.xvi.xsp.nsg13_hv_nmos[ids])
  let c[26] = abs(@n.xdut.xcore.xvi.xsn.nsg13_hv_nmos[ids])
  let c[27] = abs(@q.xdut.xcore.xvi.xqlp.qnpn13g2[ic])
  let c[28] = abs(@q.xdut.xcore.xvi.xqlp.qnpn13g2[ie])
  let c[29] = abs(@q.xdut.xcore.xvi.xqln.qnpn13g2[ic])
  let c[30] = abs(@q.xdut.xcore.xvi.xqln.qnpn13g2[ie])
  let c[31] = abs(@q.xdut.xcore.xvi.xq1.qnpn13g2[ic])
  let c[32] = abs(@q.xdut.xcore.xvi.xq2.qnpn13g2[ic])
  let c[33] = abs(@q.xdut.xcore.xvi.xq3.qnpn13g2[ic])
  let c[34] = abs(@q.xdut.xcore.xvi.xq4.qnpn13g2[ic])
  let c[35] = abs(@q.xdut.xcore.xvi.xq1.qnpn13g2[ie])
  let c[36] = abs(@q.xdut.xcore.xvi.xq2.qnpn13g2[ie])
  let c[37] = abs(@q.xdut.xcore.xvi.xq3.qnpn13g2[ie])
  let c[38] = abs(@q.xdut.xcore.xvi.xq4.qnpn13g2[ie])
  let c[39] = abs(@q.xdut.xcore.xvq.xqlp.qnpn13g2[ie] + @q.xdut.xcore.xvq.xqln.qnpn13g2[ie])
  let c[40] = abs(@q.xdut.xcore.xvq.xqfp.qnpn13g2[ic])
  let c[41] = abs(@q.xdut.xcore.xvq.xqfp.qnpn13g2[ie])
  let c[42] = abs(@q.xdut.xcore.xvq.xqfn.qnpn13g2[ic])
  let c[43] = abs(@q.xdut.xcore.xvq.xqfn.qnpn13g2[ie])
  let c[44] = abs(@n.xdut.xcore.xvq.xsp.nsg13_hv_nmos[ids])
  let c[45] = abs(@n.xdut.xcore.xvq.xsn.nsg13_hv_nmos[ids])
  let c[46] = abs(@q.xdut.xcore.xvq.xqlp.qnpn13g2[ic])
  let c[47] = abs(@q.xdut.xcore.xvq.xqlp.qnpn13g2[ie])
  let c[48] = abs(@q.xdut.xcore.xvq.xqln.qnpn13g2[ic])
  let c[49] = abs(@q.xdut.xcore.xvq.xqln.qnpn13g2[ie])
  let c[50] = abs(@q.xdut.xcore.xvq.xq1.qnpn13g2[ic])
  let c[51] = abs(@q.xdut.xcore.xvq.xq2.qnpn13g2[ic])
  let c[52] = abs(@q.xdut.xcore.xvq.xq3.qnpn13g2[ic])
  let c[53] = abs(@q.xdut.xcore.xvq.xq4.qnpn13g2[ic])
  let c[54] = abs(@q.xdut.xcore.xvq.xq1.qnpn13g2[ie])
  let c[55] = abs(@q.xdut.xcore.xvq.xq2.qnpn13g2[ie])
  let c[56] = abs(@q.xdut.xcore.xvq.xq3.qnpn13g2[ie])
  let c[57] = abs(@q.xdut.xcore.xvq.xq4.qnpn13g2[ie])

  * Loads and the follower supply resistor, by the currents at their nodes
  let c[58] = c[32] + c[34] + c[51] + c[53]
  let c[59] = c[31] + c[33] + c[50] + c[52]
  let c[60] = c[21] + c[23] + c[40] + c[42]
  let c[61] = c[3] + c[4] + c[5]
  let c = c * 1000
  set run = $curplot
  setplot const
  let got = {$run}.c
  let missing = mean(got lt 0) * nfig
  if missing > 0
    echo "core_currents: $&missing figures not found in state $&k"
    quit 1
  end
  let gap = abs(got[61] - got[18] - got[19]) / got[61]
  if gap > 0.01
    echo "core_currents: groups and tails differ by $&gap of the total in state $&k"
    quit 1
  end
  let best = best + (got - best) * (got gt best)
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The list b counts from 1
let unit = best[0] gt best[1] ? best[0] : best[1]
let unit = unit gt best[2] ? unit : best[2]
set b = ( $&best )
echo dac_unit_ma          $&unit
echo dac_group_ma         g0 $b[4] g1 $b[5] g2 $b[6]
echo dac_switch_i_ma      xsi0a $b[7] xsi0b $b[8] xsi1a $b[11] xsi1b $b[12] xsi2a $b[15] xsi2b $b[16]
echo dac_switch_q_ma      xsq0a $b[9] xsq0b $b[10] xsq1a $b[13] xsq1b $b[14] xsq2a $b[17] xsq2b $b[18]
echo dac_tail_ma          tail_i $b[19] tail_q $b[20]
echo dac_total_ma         total $b[62]
echo cell_tail_ma         xvi $b[21] xvq $b[40]
echo follower_ic_ma       xvi.xqfp $b[22] xvi.xqfn $b[24] xvq.xqfp $b[41] xvq.xqfn $b[43]
echo follower_ie_ma       xvi.xqfp $b[23] xvi.xqfn $b[25] xvq.xqfp $b[42] xvq.xqfn $b[44]
echo follower_sink_ma     xvi.xsp $b[26] xvi.xsn $b[27] xvq.xsp $b[45] xvq.xsn $b[46]
echo lower_ic_ma          xvi.xqlp $b[28] xvi.xqln $b[30] xvq.xqlp $b[47] xvq.xqln $b[49]
echo lower_ie_ma          xvi.xqlp $b[29] xvi.xqln $b[31] xvq.xqlp $b[48] xvq.xqln $b[50]
echo quad_ic_ma           xvi.xq1 $b[32] xvi.xq2 $b[33] xvi.xq3 $b[34] xvi.xq4 $b[35]
echo quad_ic_ma           xvq.xq1 $b[51] xvq.xq2 $b[52] xvq.xq3 $b[53] xvq.xq4 $b[54]
echo quad_ie_ma           xvi.xq1 $b[36] xvi.xq2 $b[37] xvi.xq3 $b[38] xvi.xq4 $b[39]
echo quad_ie_ma           xvq.xq1 $b[55] xvq.xq2 $b[56] xvq.xq3 $b[57] xvq.xq4 $b[58]
echo load_ma              xrlp $b[59] xrln $b[60]
echo follower_supply_ma   xrcf $b[61]
.endc
.end
