* ==============================================================================
* core.spice   signed adder core, two VGAs, loads, DAC
* ==============================================================================


.subckt core vdd vss ip in qp qn outp outn nfol ndac
+ steer0 steer1 steer2 steerb0 steerb1 steerb2 sip sin sqp sqn
+ trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* 4 mA a side at every state, so the output common mode sits 0.4 V below vdd
xrlp vdd outp vss rppd w=8u l=2.8u b=0
xrln vdd outn vss rppd w=8u l=2.8u b=0

* ------------------------------------------------------------------------------
* Follower collector node
* ------------------------------------------------------------------------------
* Drops about 0.3 V at 4 mA, so the followers stay near 1.2 V collector-emitter
* at 2.6 V and 105 C while the node stays above their bases at 2.4 V and -40 C.
* Each cell decouples its own followers.
xrcf vdd vcf vss rppd w=8u l=2.05u b=0

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* Trim branches count 16 + TRIM units in the I cell and 16 - TRIM in the Q cell.
xvi vcf vss ip in sip sin outp outn tail_i nfol
+ trim0 trim1 trim2 trim3 trimb4 vss vss gilbert_vga
xvq vcf vss qp qn sqp sqn outp outn tail_q nfol
+ trimb0 trimb1 trimb2 trimb3 trim4 trim4 trimb4 gilbert_vga

* ------------------------------------------------------------------------------
* Tail DAC
* ------------------------------------------------------------------------------
xdac vss ndac tail_i tail_q steer0 steer1 steer2 steerb0 steerb1 steerb2 dac

.ends core
