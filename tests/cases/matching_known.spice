* matching_known.spice  typed-in slice capacitances with known differences
.subckt slice BL0 BLB0 BL1 BLB1 PCH_B SEL SEL_B D DB WREN SAE T4 T3 T2 T1 T0 CAL Q VDD VSS
X0 xsa_xa dl xsa_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
C1 xsa_xa VSS 4f
C2 xsa_xb VSS 4.2e-15
C3 xsa_xa xsa_tail 1.0f
C4 xsa_xb xsa_tail 1.0f
C5 xsa_xa SAE 0.2f
C6 xsa_xb SAE 0.1f
C7 outn VSS 2f
C8 outp VSS 2f
C9 outn SAE 0.1f
C10 outp SAE 0.099f
C11 dl VSS 5f
C12 dlb VSS 5f
C13 dl SEL 0.05f
C14 dlb SEL 0.05f
C15 dl SEL_B 0.05f
+
C16 dlb SEL_B
+ 0.05f
C17 BL0 VSS 2f
C18 BLB0 VSS 2f
C19 BL1 VSS 2f
C20 BLB1 VSS 2f
.ends slice

* a capacitor outside the slice is not the slice's
.subckt other xsa_xa b
C1 xsa_xa b 100f
.ends other
