* a stand-in for the extracted pal_chain8 (ports only matter): the bench text test
.subckt pal_chain8 DIN DINB F0 FB0 F1 FB1 F2 FB2 F3 FB3 F4 FB4 F5 FB5 F6 FB6 F7 FB7 PC PCB VDD VSS
R0a DIN F0 1k
R0b DINB FB0 1k
R1a F0 F1 1k
R1b FB0 FB1 1k
R2a F1 F2 1k
R2b FB1 FB2 1k
R3a F2 F3 1k
R3b FB2 FB3 1k
R4a F3 F4 1k
R4b FB3 FB4 1k
R5a F4 F5 1k
R5b FB4 FB5 1k
R6a F5 F6 1k
R6b FB5 FB6 1k
R7a F6 F7 1k
R7b FB6 FB7 1k
R_pc PC PCB 1meg
R_sup VDD VSS 1meg
.ends pal_chain8
