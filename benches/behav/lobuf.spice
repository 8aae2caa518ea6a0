* behavioural LO buffer, loop bring-up only
.subckt lobuf inp inn en ibias lo_p lo_n vdd vss
rbias ibias vss 1k
bp lo_p vss v = 0.6 + 0.6*tanh(20*(v(inp)-v(inn)))
bn lo_n vss v = 0.6 - 0.6*tanh(20*(v(inp)-v(inn)))
.ends
