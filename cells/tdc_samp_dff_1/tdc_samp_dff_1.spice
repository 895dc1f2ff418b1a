.subckt tdc_samp_dff_1 CLK D Q VPWR VGND VPB VNB
* clock inverters
XMN_CKB CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CKB CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN_CK CK CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CK CK CKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* input inverter
XMN_DB DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP_DB DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
* master: input gate, forward inverter, feedback gate, feedback inverter
XMP_MI DB CK M VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN_MI M CKB DB VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN_MB MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP_MB MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP_MF M CKB F VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMN_MF F CK M VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN_F F MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP_F F MB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
* slave: input gate, forward inverter, feedback gate, feedback inverter
XMP_SI MB CKB S VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN_SI S CK MB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_SB SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SB SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP_SF S CK G VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN_SF G CKB S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_G G SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_G G SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* output inverter
XMN_Q Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_Q Q SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* isolation: an nMOS on VGND between the crossed ends of each gate pair and its neighbour, with the pMOS
* of the same stripe on VGND between two contacts of one net
XMN_ISO0 DB VGND F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_ISO0 DB VGND DB VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN_ISO1 DB VGND F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_ISO1 F VGND F VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN_ISO2 MB VGND G VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_ISO2 MB VGND MB VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN_ISO3 MB VGND G VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_ISO3 G VGND G VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends tdc_samp_dff_1
