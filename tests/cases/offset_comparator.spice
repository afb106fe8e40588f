* sense stand-in: an ideal comparator with a fixed offset in mV, and outputs at rest of rest times the supply
.subckt sense BL BL_ SAE OUT OUT_ VDD VSS offset=0 rest=0
Bout OUT VSS V = v(SAE,VSS) > v(VDD,VSS)/2 ? (v(BL,BL_) > {offset/1000} ? v(VDD,VSS) : 0) : {rest}*v(VDD,VSS)
Bcomplement OUT_ VSS V = v(SAE,VSS) > v(VDD,VSS)/2 ? (v(BL,BL_) > {offset/1000} ? 0 : v(VDD,VSS)) : {rest}*v(VDD,VSS)
Rout OUT VSS 1meg
Rcomplement OUT_ VSS 1meg
.ends sense
