* ==============================================================================
* inductor.spice   lumped spiral inductor, Q of 15 at 24 GHz
* ==============================================================================
* The kit carries no inductor model and the spirals sit outside the drawn core,
* so this stands in for them until they have a field-solver model.

.subckt inductor a b l=600p

* series loss for Q = 15 at 24 GHz
.param rloss = {2*3.14159265*24e9*l/15}

* Winding capacitance of a two-turn TopMetal2 spiral, estimated from the
* turn-to-turn sidewall coupling, about 3 fF at 600 pH. It is held at a
* self-resonance of 120 GHz. Substrate capacitance needs a third pin and is
* not in this model.
.param cwind = {1/(2*3.14159265*120e9*2*3.14159265*120e9*l)}

lcoil   a     mid   {l}
rcoil   mid   b     {rloss}
cshunt  a     b     {cwind}

.ends inductor
