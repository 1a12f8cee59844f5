* the ULP diode's P2 and N2 on their own, VMID held at its sleep level and VGND at 0 V

Vmid vmid 0 VMID_LEVEL
XP2 mid 0 vmid vmid sky130_fd_pr__pfet_01v8_lvt W=P2_W L=P2_L nf=1 m=P2_M
XN2 mid vmid 0 0 sky130_fd_pr__nfet_01v8_lvt W=N2_W L=N2_L nf=1 m=N2_M
.option gmin=1e-15

.control
set noaskquit
set num_threads=1
op
let pair_pa = -1e12 * i(vmid)
let mid = v(mid)
echo pair_pa = $&pair_pa
echo pair_mid_v = $&mid
.endc

.end
