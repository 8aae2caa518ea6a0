* behavioural charge pump, loop bring-up only
.subckt chargepump up up_b dn dn_b ibias trim0 trim1 trim2 trim3 trim4 trim5 en out vdd vss
rref ibias vss 1k
* current = 8 x ibias x 2^((code-32)/32)
bcode code vss v = (v(trim0)>0.6) + 2*(v(trim1)>0.6) + 4*(v(trim2)>0.6) + 8*(v(trim3)>0.6) + 16*(v(trim4)>0.6) + 32*(v(trim5)>0.6)
bout vss out i = (v(en)>0.6) * 8 * v(ibias)/1k * pow(2, (v(code)-32)/32) * (v(up)-v(dn))/1.2
.ends
