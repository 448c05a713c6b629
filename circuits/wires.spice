* ==============================================================================
* wires.spice   estimated wire loads between the blocks
* ==============================================================================
* Kit parasitic capacitors, so the values follow the capacitance corner.
* Estimates for routes of about 100 um on Metal4 and Metal5 over substrate,
* from the other blocks and the pins to the edge of the core. The wiring
* inside the core is extracted from its layout.

.subckt wires rfin_p rfin_n ip in qp qn outp outn vbase ndac nfol
+ sip sin sqp sqn vss

* Pad to filter
xc_rfin_p  rfin_p  vss  cparasitic c=15f
xc_rfin_n  rfin_n  vss  cparasitic c=15f

* Filter to followers
xc_ip      ip      vss  cparasitic c=8f
xc_in      in      vss  cparasitic c=8f
xc_qp      qp      vss  cparasitic c=8f
xc_qn      qn      vss  cparasitic c=8f

* Output to pins
xc_outp    outp    vss  cparasitic c=10f
xc_outn    outn    vss  cparasitic c=10f

* Bias lines
xc_vbase   vbase   vss  cparasitic c=20f
xc_ndac    ndac    vss  cparasitic c=12f
xc_nfol    nfol    vss  cparasitic c=12f
xc_sip     sip     vss  cparasitic c=12f
xc_sin     sin     vss  cparasitic c=12f
xc_sqp     sqp     vss  cparasitic c=12f
xc_sqn     sqn     vss  cparasitic c=12f
.ends wires
