* centre of the -3 dB band of OUT in the current AC sweep
meas ac g_peak max vm(out)
let g_edge = g_peak/sqrt(2)
meas ac f_edge_lo when vm(out)=g_edge rise=1
meas ac f_edge_hi when vm(out)=g_edge fall=1
let f_center = sqrt(f_edge_lo*f_edge_hi)
