* mirror cut from an extraction
.subckt mirror VDD VSS IIN RL
X0 IIN IIN VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=4.06 pd=28.29 as=4.06 ps=28.29 w=28 l=25
X1 VSS IIN IIN VSS sky130_fd_pr__nfet_05v0_nvt ad=2 pd=10 as=4.06 ps=28.29 w=28 l=25
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=8.12 pd=56.58 as=292.32001 ps=2.03688k w=28 l=25
X3 RL IIN VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=4.06 pd=28.29 as=4.06 ps=28.29 w=28 l=25
X4 RL IIN VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=4.06 pd=28.29 as=4.06 ps=28.29 w=14 l=25
X5 VDD RL VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=0.8
X6 RL IIN VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=4.06 pd=28.29 as=4.06
+ ps=28.29 w=28 l=25
C0 IIN RL 1.5f
.ends mirror
