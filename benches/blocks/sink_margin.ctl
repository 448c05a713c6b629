* ==============================================================================
* sink_margin.ctl   saturation margin of the DAC units, in mV
* ==============================================================================
* Control lines for a deck whose DAC is xdut.xcore.xdac, after an op. One unit
* stands for each steering group. The least margin is one expression, so a
* missing unit leaves sink_margin_mv undefined instead of skipping that group.
let margin0 = @n.xdut.xcore.xdac.xu01.nsg13_hv_nmos[vds] - @n.xdut.xcore.xdac.xu01.nsg13_hv_nmos[vdss]
let margin1 = @n.xdut.xcore.xdac.xu15.nsg13_hv_nmos[vds] - @n.xdut.xcore.xdac.xu15.nsg13_hv_nmos[vdss]
let margin2 = @n.xdut.xcore.xdac.xu41.nsg13_hv_nmos[vds] - @n.xdut.xcore.xdac.xu41.nsg13_hv_nmos[vdss]
let margin01 = margin0 lt margin1 ? margin0 : margin1
let sink_margin_mv = 1000*(margin01 lt margin2 ? margin01 : margin2)
print margin0 margin1 margin2
print sink_margin_mv
