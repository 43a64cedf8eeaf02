* matching_worst.spice  the worst pair with its second node the larger
.subckt slice BL0 BLB0 BL1 BLB1 PCH_B SEL SEL_B D DB WREN SAE T4 T3 T2 T1 T0 CAL Q VDD VSS
C1 xsa_xa VSS 4f
C2 xsa_xb VSS 4f
C3 xsa_xa xsa_tail 1f
C4 xsa_xb xsa_tail 1f
C5 xsa_xa SAE 0.2f
C6 xsa_xb SAE 0.1f
C7 outn VSS 2f
C8 outp VSS 2f
C9 outn SAE 0.1f
C10 outp SAE 0.3f
C11 dl SEL 0.05f
C12 dlb SEL 0.05f
C17 dl SEL_B 0.05f
C18 dlb SEL_B 0.05f
C13 BL0 VSS 2f
C14 BLB0 VSS 2f
C15 BL1 VSS 2f
C16 BLB1 VSS 2.5f
.ends slice
