* a made-up extracted-style cell for the tie check: PB (l=0.5u, gate PC) and Q1 (l=0.13u)
.subckt pal_buf_p0 A AB F FB PC PCB VDD VSS
X3 A PC gb VDD sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.5u
X4 PC FB F PC sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
.ends
.subckt pal_buf_p1 A AB F FB PC PCB VDD VSS
X3 A PCB gb VDD sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.5u
.ends
