* Stimulus of the bank's strobe bench: a test search and a normal one, each missing bit 0 of every row
* SE high from the start, no write; TEST high for the first search (CLK rising at 10 ns) only
VSE SE 0 {vdd}
VWE WE 0 0
VTEST TEST 0 pwl(0 {vdd} 15.1n {vdd} 15.15n 0)
* key a5c2, bit 0 flipped from the stored a5c3
VK0 K0 0 0
VK1 K1 0 {vdd}
VK2 K2 0 0
VK3 K3 0 0
VK4 K4 0 0
VK5 K5 0 0
VK6 K6 0 {vdd}
VK7 K7 0 {vdd}
VK8 K8 0 {vdd}
VK9 K9 0 0
VK10 K10 0 {vdd}
VK11 K11 0 0
VK12 K12 0 0
VK13 K13 0 {vdd}
VK14 K14 0 0
VK15 K15 0 {vdd}
* data and word selects idle
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VD4 D4 0 0
VD5 D5 0 0
VD6 D6 0 0
VD7 D7 0 0
VD8 D8 0 0
VD9 D9 0 0
VD10 D10 0 0
VD11 D11 0 0
VD12 D12 0 0
VD13 D13 0 0
VD14 D14 0 0
VD15 D15 0 0
VWSEL0 WSEL0 0 0
VWSEL1 WSEL1 0 0
VWSEL2 WSEL2 0 0
VWSEL3 WSEL3 0 0
* outputs loaded as by a kit buf_2 receiver
CRX_MN0 MN0 VSS 1.3f
CRX_MN1 MN1 VSS 1.3f
CRX_MN2 MN2 VSS 1.3f
CRX_MN3 MN3 VSS 1.3f
CRX_MT0 MT0 VSS 1.3f
CRX_MT1 MT1 VSS 1.3f
CRX_MT2 MT2 VSS 1.3f
CRX_MT3 MT3 VSS 1.3f
