* ==============================================================================
* dac.spice   steered tail DAC, 80 long-channel unit sinks
* ==============================================================================

.subckt dac vss ndac tail_i tail_q steer0 steer1 steer2 steerb0 steerb1 steerb2

* ------------------------------------------------------------------------------
* Group 0, 14 units (a of the total)
* ------------------------------------------------------------------------------
xu01 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu02 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu03 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu04 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu05 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu06 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu07 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu08 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu09 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu10 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu11 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu12 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu13 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu14 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u

* ------------------------------------------------------------------------------
* Group 1, 26 units (one half less a)
* ------------------------------------------------------------------------------
xu15 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu16 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu17 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu18 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu19 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu20 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu21 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu22 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu23 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu24 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu25 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu26 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu27 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu28 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu29 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu30 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu31 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu32 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu33 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu34 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu35 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu36 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu37 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu38 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu39 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu40 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u

* ------------------------------------------------------------------------------
* Group 2, 40 units (one half)
* ------------------------------------------------------------------------------
xu41 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu42 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu43 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu44 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu45 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu46 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu47 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu48 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu49 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu50 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu51 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu52 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu53 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu54 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu55 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu56 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu57 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu58 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu59 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu60 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu61 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu62 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu63 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu64 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu65 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu66 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu67 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu68 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu69 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu70 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu71 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu72 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu73 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu74 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu75 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu76 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu77 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu78 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu79 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu80 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Each switch is a stack of two devices at twice the width, for the same drop
* as one. The stack cuts the off-state leakage at 105 C, which otherwise flows
* from the loads through the quads and lower pairs into the tails in
* power-down. Sized for about 50 mV at the slow corner, to leave the sinks
* 0.3 V of drain at a 0.35 V tail.
xsi0a tail_i steer0  si0 vss sg13_lv_nmos w=105u l=0.13u ng=10 as=35.7p ad=35.7p ps=216.8u pd=216.8u
xsi0b si0   steer0  g0  vss sg13_lv_nmos w=105u l=0.13u ng=10 as=35.7p ad=35.7p ps=216.8u pd=216.8u
xsq0a tail_q steerb0 sq0 vss sg13_lv_nmos w=105u l=0.13u ng=10 as=35.7p ad=35.7p ps=216.8u pd=216.8u
xsq0b sq0   steerb0 g0  vss sg13_lv_nmos w=105u l=0.13u ng=10 as=35.7p ad=35.7p ps=216.8u pd=216.8u
xsi1a tail_i steer1  si1 vss sg13_lv_nmos w=195u l=0.13u ng=20 as=66.3p ad=66.3p ps=403.6u pd=403.6u
xsi1b si1   steer1  g1  vss sg13_lv_nmos w=195u l=0.13u ng=20 as=66.3p ad=66.3p ps=403.6u pd=403.6u
xsq1a tail_q steerb1 sq1 vss sg13_lv_nmos w=195u l=0.13u ng=20 as=66.3p ad=66.3p ps=403.6u pd=403.6u
xsq1b sq1   steerb1 g1  vss sg13_lv_nmos w=195u l=0.13u ng=20 as=66.3p ad=66.3p ps=403.6u pd=403.6u
xsi2a tail_i steer2  si2 vss sg13_lv_nmos w=300u l=0.13u ng=30 as=102p ad=102p ps=620.4u pd=620.4u
xsi2b si2   steer2  g2  vss sg13_lv_nmos w=300u l=0.13u ng=30 as=102p ad=102p ps=620.4u pd=620.4u
xsq2a tail_q steerb2 sq2 vss sg13_lv_nmos w=300u l=0.13u ng=30 as=102p ad=102p ps=620.4u pd=620.4u
xsq2b sq2   steerb2 g2  vss sg13_lv_nmos w=300u l=0.13u ng=30 as=102p ad=102p ps=620.4u pd=620.4u

.ends dac
