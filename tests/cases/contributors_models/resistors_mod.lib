* contributors_models/resistors_mod.lib   stand-in for the kit's resistor library without mismatch
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
R1 1 2 r=7
.ends rsil

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0
+weff=w+0.006e-6
R1 1 2 r='260*l/weff'
.ends rppd
