* ==============================================================================
* bias.spice   bias, base levels, sign shifters and power-down
* ==============================================================================

.subckt bias vdd vddd vss iref pd sign_i sign_ib sign_q sign_qb ndac nfol vbase sip sin sqp sqn
+ foot=1.75k

* ------------------------------------------------------------------------------
* Power-down level shifter
* ------------------------------------------------------------------------------
xinvp pdn pd vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1.2 V inverter, minimum
xinvn pdn pd vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1.2 V inverter, minimum

* latch, outputs latch_a (low in power-down) and latch_b
xlsn1 latch_a pd  vss vss sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ wide, beats the latch at 1.08 V and -40 C
xlsn2 latch_b pdn vss vss sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ wide, beats the latch at 1.08 V and -40 C
xlsp1 latch_a latch_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ weak latch load
xlsp2 latch_b latch_a vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ weak latch load

* buffers, pdh high in power-down, act high while active
xbf1p pdh latch_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ drives the second buffer
xbf1n pdh latch_a vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u  $ drives the second buffer
xbf2p act pdh vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u  $ drives the switch gates, under 1 ns
xbf2n act pdh vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ drives the switch gates, under 1 ns

* ------------------------------------------------------------------------------
* Reference diode and gate line
* ------------------------------------------------------------------------------
* one DAC unit, always biased from IREF
xmref ndac ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u  $ exactly one DAC unit
* Copy diode on top of the reference, so iref sits one V_GS above ndac. The
* copy pair is sg13_lv for its low V_GS, which leaves the shared reference
* 0.90 V under VDD at the slow corner (0.22 V with sg13_hv). Both gates sit
* at iref, above a bulk on vss, and the release kick lifts them further, so
* the pair is wide for a low V_GS to keep that under the 1.65 V of the thin
* oxide. At l = 8 um the gate load on iref slowed wake-up, and at w = 80 um
* the mirror reference's drain voltage moved the fast tails.
xmcas iref iref ndac vss sg13_lv_nmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u  $ wide for low V_GS, long for low output conductance

* ------------------------------------------------------------------------------
* PMOS mirror from VDD
* ------------------------------------------------------------------------------
* The mirror reference shares gate and source with the copy diode, so it takes
* IREF without looking at ndac. A release kick on ndac moves both ends and
* leaves the feed below unchanged, which a reference gated by ndac would not.
xmc0  mcas  iref ndac vss sg13_lv_nmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u  $ same device as xmcas
xs0   pgate act  mcas vss sg13_hv_nmos w=80u l=0.5u ng=4 as=20p ad=20p ps=100u pd=100u  $ wide, keeps xmc0 saturated at slow
xp0   pgate pgate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u  $ wide, low V_SG leaves headroom
* mirror off in power-down
xpoff pgate act vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u  $ small pull-up

* ------------------------------------------------------------------------------
* Gate-line driver, enabled while active
* ------------------------------------------------------------------------------
* Three DAC units take IREF from the reference copy plus 200 uA of feed, so the
* four diodes on ndac run at the density of the reference diode alone.
xp1a  feed pgate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u  $ mirror unit, 100 uA
xp1b  feed pgate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u  $ mirror unit, 100 uA
* drop brings the feed drain-source voltage to that of the mirror diode at typical
xrfeed feed ndac vss rppd w=2u l=17u b=0  $ about 2.2 kohm
xm1a  drvd ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u  $ DAC unit
xm1b  drvd ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u  $ DAC unit
xm1c  drvd ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u  $ DAC unit
xs1   ndac act drvd vss sg13_hv_nmos w=40u l=0.5u ng=1 as=16p ad=16p ps=80.8u pd=80.8u  $ drain side, no source degeneration

* ------------------------------------------------------------------------------
* Follower sink gate line
* ------------------------------------------------------------------------------
xpn1  nfol pgate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u  $ mirror unit, 100 uA
xpn2  nfol pgate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u  $ mirror unit, 100 uA
xmn1  nfol nfol vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u  $ follower sink unit, 50 uA
xmn2  nfol nfol vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u  $ follower sink unit, 50 uA
xmn3  nfol nfol vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u  $ follower sink unit, 50 uA
xmn4  nfol nfol vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u  $ follower sink unit, 50 uA
xsn   nfol pdh vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u  $ pulls nfol to vss

* ------------------------------------------------------------------------------
* Follower base level
* ------------------------------------------------------------------------------
xpr1  vbase pgate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u  $ mirror unit, 100 uA
xpr2  vbase pgate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u  $ mirror unit, 100 uA
xqf   vbase vbase rep_mid vss npn13G2 Nx=1  $ follower V_BE replica
xql   rep_mid rep_mid rep_foot vss npn13G2 Nx=1  $ lower pair V_BE replica
* The foot sets the headroom of the DAC sinks under the lower pair. Its switch
* is narrow on purpose and drops a little more than a DAC unit needs for
* saturation (0.15 V at -40 C up to 0.31 V with ss MOS at 105 C). The excess
* covers the steering switches and the follower base current, which both grow
* at 105 C with ss MOS and wcs npn13G2, while the rppd part falls there.
xrfoot rep_foot foot_sw vss rppd w=2u l={foot/260*2u} b=0  $ fixed part of the foot
xsfoot foot_sw act vss vss sg13_hv_nmos w=3.4u l=1u ng=1 as=1.36p ad=1.36p ps=7.6u pd=7.6u  $ triode, tracks the sink saturation voltage
xcbase vbase vss cap_cmim w=26u l=26u  $ about 1 pF

* Hold in power-down. A PMOS diode from VDD keeps vbase 0.27 to 0.45 V under
* VDD, so the follower emitters restart high. The npn diode used before held
* 0.73 V under VDD at -40 C, and a follower restarted at 1.57 V
* collector-emitter.
xhsw  hold act vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ small, 0.2 uA
xph   vbase vbase hold hold sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sees under 0.8 V, own well on hold
* While active the hold node is tied to vbase, because a floating diode node
* stalled the transient at the fast corner.
xhclr hold pdh vbase vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ small, carries no current
xhsnk rep_foot ndac vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ about 0.2 uA from ndac

* ------------------------------------------------------------------------------
* Sign level shifters
* ------------------------------------------------------------------------------
xsgi vdd vss sign_i sign_ib ndac act sip sin sign_shifter
xsgq vdd vss sign_q sign_qb ndac act sqp sqn sign_shifter

.ends bias

* ------------------------------------------------------------------------------
* One sign shifter, 1.2 V complementary input to quad base levels
* ------------------------------------------------------------------------------
.subckt sign_shifter vdd vss sign signb ndac act outp outn

* latch to VDD, steer_n high when sign is low
xln1 steer_n sign  vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u  $ wide, beats the latch at 1.08 V
xln2 steer_p signb vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u  $ wide, beats the latch at 1.08 V
xlp1 steer_n steer_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ weak latch load
xlp2 steer_p steer_n vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ weak latch load

* level resistors, common part sets the high level
xrcom vdd common vss rppd w=2u l=16u b=0  $ 0.4 V at 190 uA
xrp   common outp vss rppd w=2u l=13.5u b=0  $ 0.3 V more when steered
xrn   common outn vss rppd w=2u l=13.5u b=0  $ 0.3 V more when steered

* steering pair and tail
xstp outp steer_p tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=4p ad=4p ps=20.8u pd=20.8u  $ switch, full VDD gate swing
xstn outn steer_n tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=4p ad=4p ps=20.8u pd=20.8u  $ switch, full VDD gate swing
* 27 um instead of a 30 um unit, because the tail drain sits high and the
* shifter budget is 0.4 mA for both
xta  tail ndac tail_sw vss sg13_hv_nmos w=27u l=1u ng=1 as=10.8p ad=10.8p ps=54.8u pd=54.8u  $ near unit density, about 95 uA
xtb  tail ndac tail_sw vss sg13_hv_nmos w=27u l=1u ng=1 as=10.8p ad=10.8p ps=54.8u pd=54.8u  $ near unit density, about 95 uA
xts  tail_sw act vss vss sg13_hv_nmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u  $ wide, source side off in power-down

.ends sign_shifter
