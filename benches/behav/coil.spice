* coil stand-in for the behavioural oscillator, loop bring-up only
.subckt coil lp ln
rleak lp ln 1meg
.ends
