probe
V1 vdd 0 {vdd}
XM1 vdd vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
op
print @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "error_mv = 1"
.endc
.end
