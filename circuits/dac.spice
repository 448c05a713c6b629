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
* Sized at 3.75 um a unit for about 50 mV drop at the slow corner, to leave
* the sinks 0.3 V of drain at a 0.35 V tail. Wider switches leak more into
* the tails in power-down.
xsi0 tail_i steer0  g0 vss sg13_lv_nmos w=52.5u l=0.13u ng=5 as=17.85p ad=17.85p ps=108.4u pd=108.4u
xsq0 tail_q steerb0 g0 vss sg13_lv_nmos w=52.5u l=0.13u ng=5 as=17.85p ad=17.85p ps=108.4u pd=108.4u
xsi1 tail_i steer1  g1 vss sg13_lv_nmos w=97.5u l=0.13u ng=10 as=33.15p ad=33.15p ps=201.8u pd=201.8u
xsq1 tail_q steerb1 g1 vss sg13_lv_nmos w=97.5u l=0.13u ng=10 as=33.15p ad=33.15p ps=201.8u pd=201.8u
xsi2 tail_i steer2  g2 vss sg13_lv_nmos w=150u l=0.13u ng=15 as=51p ad=51p ps=310.2u pd=310.2u
xsq2 tail_q steerb2 g2 vss sg13_lv_nmos w=150u l=0.13u ng=15 as=51p ad=51p ps=310.2u pd=310.2u

.ends dac
