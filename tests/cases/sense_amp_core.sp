* Transistors of sense_amp as drawn, from the references of its three parts
.subckt sense_amp_core OUT IN REF STB VDD VSS
XPAIR IN REF STB in_drain ref_drain VDD VSS sense_amp_pair
XLATCH IN REF STB in_drain ref_drain in_out ref_out VDD VSS sense_amp_latch
XSR in_out ref_out OUT IN REF VDD VSS sense_amp_sr
.ends sense_amp_core
