* supplies, pins and the real bias block around a CDBA under test
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vva va 0 {va}
Vvb vb 0 2.74
Iref vdd ibias 10u
XB ibias en va pa0 pb0 pc0 vcm vw0 vw0b vnc vpc vbn vbp rdy vdd 0 bias
Cpa pa0 0 10p
Cpb pb0 0 10p
Cpc pc0 0 10p
