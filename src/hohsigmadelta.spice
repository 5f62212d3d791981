* hohsigmadelta top level

.include loop_core.spice

.subckt hohsigmadelta INP INN VREFP VREFN IBIAS CLK DOUT VDD VSS
xcore INP INN VREFP VREFN IBIAS CLK DECP CIP CIN CKC DOUT VDD VSS loop_core
xcmp CKC CIP CIN DECP DECN VDD VSS strongarm
.ends hohsigmadelta
