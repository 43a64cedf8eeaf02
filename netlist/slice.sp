* ---------------------------------------------------------------------------
* slice.sp  one data bit's periphery
* ---------------------------------------------------------------------------
.subckt slice BL0 BLB0 BL1 BLB1 PCH_B SEL SEL_B D DB WREN SAE T4 T3 T2 T1 T0 CAL Q VDD VSS

* precharge and mux
Xpch0 BL0 BLB0 PCH_B VDD precharge
Xpch1 BL1 BLB1 PCH_B VDD precharge
Xmux BL0 BLB0 BL1 BLB1 SEL SEL_B DL DLB VDD VSS colmux
Xwr DL DLB D DB WREN VSS wrdrv

* trim complement
Xtb4 T4 VSS VSS VDD VDD TB4 sky130_fd_sc_hd__inv_1
Xtb3 T3 VSS VSS VDD VDD TB3 sky130_fd_sc_hd__inv_1
Xtb2 T2 VSS VSS VDD VDD TB2 sky130_fd_sc_hd__inv_1
Xtb1 T1 VSS VSS VDD VDD TB1 sky130_fd_sc_hd__inv_1
Xtb0 T0 VSS VSS VDD VDD TB0 sky130_fd_sc_hd__inv_1

* sense amplifier and output latch
Xsa DL DLB SAE OUTP OUTN T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 CAL VDD VSS sa
Xol OUTP OUTN Q VDD VSS outlatch

.ends slice
