Footer bench: the bank's row with its footer beside the same row with VSR on VSS, in standby and in search

* include
.include $ROOT/benches/footer_harness.sp
.include $ROOT/cells/dabtag_row32.sp
.include $ROOT/build/bank/footer_state.sp

* options
* Standby leakage at tt and ss is a few pA a path, near what the default gmin lets through
* every junction, so gmin is lowered by three decades.
.options gmin=1e-15

* parameters
* The strobes come at fixed instants after the search lines (harness), not from the strobe chain.
.param tsearch=2n tcycle=8n

* force
* The harness drives both rows. Standby runs first with tsearch past the end of the run, so CLK
* stays low, with PREB, FOOT, SL and SLB low, for 100 us.

* DUT
XROWF MNF MTF MLF WLF SL0F SL1F SL2F SL3F SL4F SL5F SL6F SL7F SL8F SL9F SL10F SL11F SL12F SL13F SL14F SL15F SLB0F SLB1F SLB2F SLB3F SLB4F SLB5F SLB6F SLB7F SLB8F SLB9F SLB10F SLB11F SLB12F SLB13F SLB14F SLB15F BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF BLF VREFF STNF STLF PREBF FOOTF VSRF VDDF VSS dabtag_row32
* The row without a footer is the same drawn row with VSR tied to VSS and its footer's gate low,
* as the bank would be built without footers.
XROWN MNN MTN MLN WLN SL0N SL1N SL2N SL3N SL4N SL5N SL6N SL7N SL8N SL9N SL10N SL11N SL12N SL13N SL14N SL15N SLB0N SLB1N SLB2N SLB3N SLB4N SLB5N SLB6N SLB7N SLB8N SLB9N SLB10N SLB11N SLB12N SLB13N SLB14N SLB15N BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN BLN VREFN STNN STLN PREBN VSS VSS VDDN VSS dabtag_row32

* probe
* ML's leakage in standby is the drain current of its precharge device, which holds ML up
* (its name in the extraction: build/bank/footer_state.sp).
.save v(vddf) v(mlf) v(mln) v(vreff) v(vrefn) v(vsrf) v(preb_src) v(stlf) v(stln) v(stnf) v(stnn)
+ v(sl1f) v(sl1n) v(slb0f) v(slb0n) v(slb1f) i(vsupf) i(vsupn)

* run
.include $ROOT/benches/footer_control.sp
.end
