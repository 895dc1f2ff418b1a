# cap units pf/um
set_layer_rc -layer li1 -capacitance 1.499e-04 -resistance 7.176e-02
set_layer_rc -layer met1 -capacitance 1E-04 -resistance 8.929e-04
set_layer_rc -via via -resistance 4.5E-3
