* Harness of the footer bench: the bank's row with its footer (F) and the row without one (N), side by side

* supplies, one for each row
VSUPF VDDF 0 {vdd}
VSUPN VDDN 0 {vdd}
VGND VSS 0 0

* VREF through the system's 5 kOhm, decoupled at each row
VREFS vref_src 0 {vdd/2}
RREFF vref_src VREFF 5k
RREFN vref_src VREFN 5k
XDECF VREFF VSS vref_decap
XDECN VREFN VSS vref_decap

* word lines off, bit lines held high as the write drivers leave them
RWLF WLF VSS 1k
RWLN WLN VSS 1k
RBLF BLF VDDF 1k
RBLN BLN VDDN 1k

* Clock phases, one search every tcycle from tsearch. PREB releases ML, FOOT rises 50 ps
* before the search lines and falls with them, and PREB falls once they are low.
VPREB preb_src 0 pulse(0 {vdd} {tsearch} 100p 100p 2.9n {tcycle})
VFOOT foot_src 0 pulse(0 {vdd} {tsearch+0.15n} 100p 100p 2.65n {tcycle})
RPREBF preb_src PREBF 200
RPREBN preb_src PREBN 200
RFOOTF foot_src FOOTF 200

* Strobes at fixed instants, 0.9 ns (STN) and 1.5 ns (STL) after the search lines start to rise.
* STN is a 0.3 ns pulse, so that ML has the 0.3 ns that the strobe chain leaves between the pulses
* to recover from its kick. That is shorter than a decision at ss, where no answer is read here.
VSTN stn_src 0 pulse(0 {vdd} {tsearch+1.1n} 60p 60p 0.24n {tcycle})
VSTL stl_src 0 pulse(0 {vdd} {tsearch+1.7n} 60p 60p 0.56n {tcycle})
RSTNF stn_src STNF 200
RSTLF stl_src STLF 200
RSTNN stn_src STNN 200
RSTLN stl_src STLN 200
CMNF MNF VSS 5f
CMTF MTF VSS 5f
CMNN MNN VSS 5f
CMTN MTN VSS 5f

* Search lines through the drivers' output resistance, low in precharge, 100 ps edges. Cells 0
* to 7 hold 1 and cells 8 to 15 hold 0. Search 1 has the stored word as key, search 2 flips
* bit 0 and search 3 flips every bit. KEYA carries the lines high in searches 1 and 2, KEYC
* those high in search 3, KEYM and KEYF bit 0 of the stored and of the flipped key.
.param tsearch2={tsearch+tcycle} tsearch3={tsearch+2*tcycle}
VKEYA keya_src 0 pwl(0 0 {tsearch+0.2n} 0 {tsearch+0.3n} {vdd} {tsearch+2.9n} {vdd} {tsearch+3n} 0 {tsearch2+0.2n} 0 {tsearch2+0.3n} {vdd} {tsearch2+2.9n} {vdd} {tsearch2+3n} 0)
VKEYM keym_src 0 pwl(0 0 {tsearch+0.2n} 0 {tsearch+0.3n} {vdd} {tsearch+2.9n} {vdd} {tsearch+3n} 0)
VKEYF keyf_src 0 pwl(0 0 {tsearch2+0.2n} 0 {tsearch2+0.3n} {vdd} {tsearch2+2.9n} {vdd} {tsearch2+3n} 0 {tsearch3+0.2n} 0 {tsearch3+0.3n} {vdd} {tsearch3+2.9n} {vdd} {tsearch3+3n} 0)
VKEYC keyc_src 0 pwl(0 0 {tsearch3+0.2n} 0 {tsearch3+0.3n} {vdd} {tsearch3+2.9n} {vdd} {tsearch3+3n} 0)
RSL0F keym_src SL0F 200
RSLB0F keyf_src SLB0F 200
RSL1F keya_src SL1F 200
RSLB1F keyc_src SLB1F 200
RSL2F keya_src SL2F 200
RSLB2F keyc_src SLB2F 200
RSL3F keya_src SL3F 200
RSLB3F keyc_src SLB3F 200
RSL4F keya_src SL4F 200
RSLB4F keyc_src SLB4F 200
RSL5F keya_src SL5F 200
RSLB5F keyc_src SLB5F 200
RSL6F keya_src SL6F 200
RSLB6F keyc_src SLB6F 200
RSL7F keya_src SL7F 200
RSLB7F keyc_src SLB7F 200
RSL8F keyc_src SL8F 200
RSLB8F keya_src SLB8F 200
RSL9F keyc_src SL9F 200
RSLB9F keya_src SLB9F 200
RSL10F keyc_src SL10F 200
RSLB10F keya_src SLB10F 200
RSL11F keyc_src SL11F 200
RSLB11F keya_src SLB11F 200
RSL12F keyc_src SL12F 200
RSLB12F keya_src SLB12F 200
RSL13F keyc_src SL13F 200
RSLB13F keya_src SLB13F 200
RSL14F keyc_src SL14F 200
RSLB14F keya_src SLB14F 200
RSL15F keyc_src SL15F 200
RSLB15F keya_src SLB15F 200
RSL0N keym_src SL0N 200
RSLB0N keyf_src SLB0N 200
RSL1N keya_src SL1N 200
RSLB1N keyc_src SLB1N 200
RSL2N keya_src SL2N 200
RSLB2N keyc_src SLB2N 200
RSL3N keya_src SL3N 200
RSLB3N keyc_src SLB3N 200
RSL4N keya_src SL4N 200
RSLB4N keyc_src SLB4N 200
RSL5N keya_src SL5N 200
RSLB5N keyc_src SLB5N 200
RSL6N keya_src SL6N 200
RSLB6N keyc_src SLB6N 200
RSL7N keya_src SL7N 200
RSLB7N keyc_src SLB7N 200
RSL8N keyc_src SL8N 200
RSLB8N keya_src SLB8N 200
RSL9N keyc_src SL9N 200
RSLB9N keya_src SLB9N 200
RSL10N keyc_src SL10N 200
RSLB10N keya_src SLB10N 200
RSL11N keyc_src SL11N 200
RSLB11N keya_src SLB11N 200
RSL12N keyc_src SL12N 200
RSLB12N keya_src SLB12N 200
RSL13N keyc_src SL13N 200
RSLB13N keya_src SLB13N 200
RSL14N keyc_src SL14N 200
RSLB14N keya_src SLB14N 200
RSL15N keyc_src SL15N 200
RSLB15N keya_src SLB15N 200

* stored word, and both rows' latches holding a miss, the answer opposite to the first search's
.ic v(xrowf.xc0.vl)={vdd} v(xrowf.xc0.vr)=0 v(xrowf.xc1.vl)={vdd} v(xrowf.xc1.vr)=0 v(xrowf.xc2.vl)={vdd} v(xrowf.xc2.vr)=0 v(xrowf.xc3.vl)={vdd} v(xrowf.xc3.vr)=0 v(xrowf.xc4.vl)={vdd} v(xrowf.xc4.vr)=0 v(xrowf.xc5.vl)={vdd} v(xrowf.xc5.vr)=0 v(xrowf.xc6.vl)={vdd} v(xrowf.xc6.vr)=0 v(xrowf.xc7.vl)={vdd} v(xrowf.xc7.vr)=0
.ic v(xrowf.xc8.vl)=0 v(xrowf.xc8.vr)={vdd} v(xrowf.xc9.vl)=0 v(xrowf.xc9.vr)={vdd} v(xrowf.xc10.vl)=0 v(xrowf.xc10.vr)={vdd} v(xrowf.xc11.vl)=0 v(xrowf.xc11.vr)={vdd} v(xrowf.xc12.vl)=0 v(xrowf.xc12.vr)={vdd} v(xrowf.xc13.vl)=0 v(xrowf.xc13.vr)={vdd} v(xrowf.xc14.vl)=0 v(xrowf.xc14.vr)={vdd} v(xrowf.xc15.vl)=0 v(xrowf.xc15.vr)={vdd}
.ic v(mnf)=0 v(mtf)=0
.ic v(xrown.xc0.vl)={vdd} v(xrown.xc0.vr)=0 v(xrown.xc1.vl)={vdd} v(xrown.xc1.vr)=0 v(xrown.xc2.vl)={vdd} v(xrown.xc2.vr)=0 v(xrown.xc3.vl)={vdd} v(xrown.xc3.vr)=0 v(xrown.xc4.vl)={vdd} v(xrown.xc4.vr)=0 v(xrown.xc5.vl)={vdd} v(xrown.xc5.vr)=0 v(xrown.xc6.vl)={vdd} v(xrown.xc6.vr)=0 v(xrown.xc7.vl)={vdd} v(xrown.xc7.vr)=0
.ic v(xrown.xc8.vl)=0 v(xrown.xc8.vr)={vdd} v(xrown.xc9.vl)=0 v(xrown.xc9.vr)={vdd} v(xrown.xc10.vl)=0 v(xrown.xc10.vr)={vdd} v(xrown.xc11.vl)=0 v(xrown.xc11.vr)={vdd} v(xrown.xc12.vl)=0 v(xrown.xc12.vr)={vdd} v(xrown.xc13.vl)=0 v(xrown.xc13.vr)={vdd} v(xrown.xc14.vl)=0 v(xrown.xc14.vr)={vdd} v(xrown.xc15.vl)=0 v(xrown.xc15.vr)={vdd}
.ic v(mnn)=0 v(mtn)=0
