* supplies and pins
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vva vas 0 {va}
Rva vas va 100
Vvb vbs 0 2.5
Rvb vbs vb 100

* bench reference: a 10 uA PMOS mirror output drawn from VDD, which stops when the pin opens
Vrs vdd_ref 0 {vdd}
Iref gref 0 10u
XPR1 gref gref vdd_ref vdd_ref sg13_hv_pmos w=8u l=4u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XPR2 ibias gref vdd vdd sg13_hv_pmos w=8u l=4u as=3.84p ad=3.84p ps=16.96u pd=16.96u

* filter, loaded by the readout input
X1 in out va vb ibias en test osc enl testl vdd vddl vddc 0 bpf
Cload out 0 5p
* standard-cell inputs of the counter
Cosc osc 0 5f
Cenl enl 0 5f
Ctestl testl 0 5f

* corner values of the VB range, read back in .control
Vpmin pvb_min 0 {vb_min}
Vpmax pvb_max 0 {vb_max}
Vpddl pvddl 0 {vddl}
