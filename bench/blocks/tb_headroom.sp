* tb_headroom -- Vds margin of each stacked core device through the settle step
.include ../include/settle_step.inc

* Device names are the schematic's, so this bench runs with --schematic only.

.control
save @m.xdut.xcore.xmt0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmt0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xm1a1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xm1a1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xm1b1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xm1b1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmsa0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmsa0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmsb0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmsb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2a0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2a0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2b0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2b0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmpa0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmpa0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmpb0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmpb0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xm3a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xm3a.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xm3b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xm3b.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xm5a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xm5a.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xm5b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xm5b.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xm4a1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm4a1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm4b1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm4b1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm8a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm8a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm8b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm8b.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5n 20.985u 20.4u 0.5n

* quiescent margin before the transfer, and the worst instant after it
let m_tail = (abs(@m.xdut.xcore.xmt0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmt0.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_tail_mv find m_tail at=20.5u
meas tran margin_tail_mv min m_tail from=20.5u to=20.98u
meas tran at_tail min_at m_tail from=20.5u to=20.98u
let at_tail_ns = (at_tail - 20.51e-6) * 1e9
print at_tail_ns
let m_pair_a = (abs(@m.xdut.xcore.xm1a1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm1a1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_pair_a_mv find m_pair_a at=20.5u
meas tran margin_pair_a_mv min m_pair_a from=20.5u to=20.98u
meas tran at_pair_a min_at m_pair_a from=20.5u to=20.98u
let at_pair_a_ns = (at_pair_a - 20.51e-6) * 1e9
print at_pair_a_ns
let m_pair_b = (abs(@m.xdut.xcore.xm1b1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm1b1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_pair_b_mv find m_pair_b at=20.5u
meas tran margin_pair_b_mv min m_pair_b from=20.5u to=20.98u
meas tran at_pair_b min_at m_pair_b from=20.5u to=20.98u
let at_pair_b_ns = (at_pair_b - 20.51e-6) * 1e9
print at_pair_b_ns
let m_sink_a = (abs(@m.xdut.xcore.xmsa0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmsa0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran quiet_sink_a_mv find m_sink_a at=20.5u
meas tran margin_sink_a_mv min m_sink_a from=20.5u to=20.98u
meas tran at_sink_a min_at m_sink_a from=20.5u to=20.98u
let at_sink_a_ns = (at_sink_a - 20.51e-6) * 1e9
print at_sink_a_ns
let m_sink_b = (abs(@m.xdut.xcore.xmsb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmsb0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran quiet_sink_b_mv find m_sink_b at=20.5u
meas tran margin_sink_b_mv min m_sink_b from=20.5u to=20.98u
meas tran at_sink_b min_at m_sink_b from=20.5u to=20.98u
let at_sink_b_ns = (at_sink_b - 20.51e-6) * 1e9
print at_sink_b_ns
let m_casn_a = (abs(@m.xdut.xcore.xm2a0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm2a0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran quiet_casn_a_mv find m_casn_a at=20.5u
meas tran margin_casn_a_mv min m_casn_a from=20.5u to=20.98u
meas tran at_casn_a min_at m_casn_a from=20.5u to=20.98u
let at_casn_a_ns = (at_casn_a - 20.51e-6) * 1e9
print at_casn_a_ns
let m_casn_b = (abs(@m.xdut.xcore.xm2b0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm2b0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran quiet_casn_b_mv find m_casn_b at=20.5u
meas tran margin_casn_b_mv min m_casn_b from=20.5u to=20.98u
meas tran at_casn_b min_at m_casn_b from=20.5u to=20.98u
let at_casn_b_ns = (at_casn_b - 20.51e-6) * 1e9
print at_casn_b_ns
let m_source_a = (abs(@m.xdut.xcore.xmpa0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpa0.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_source_a_mv find m_source_a at=20.5u
meas tran margin_source_a_mv min m_source_a from=20.5u to=20.98u
meas tran at_source_a min_at m_source_a from=20.5u to=20.98u
let at_source_a_ns = (at_source_a - 20.51e-6) * 1e9
print at_source_a_ns
let m_source_b = (abs(@m.xdut.xcore.xmpb0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpb0.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_source_b_mv find m_source_b at=20.5u
meas tran margin_source_b_mv min m_source_b from=20.5u to=20.98u
meas tran at_source_b min_at m_source_b from=20.5u to=20.98u
let at_source_b_ns = (at_source_b - 20.51e-6) * 1e9
print at_source_b_ns
let m_casp_a = (abs(@m.xdut.xcore.xm3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm3a.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_casp_a_mv find m_casp_a at=20.5u
meas tran margin_casp_a_mv min m_casp_a from=20.5u to=20.98u
meas tran at_casp_a min_at m_casp_a from=20.5u to=20.98u
let at_casp_a_ns = (at_casp_a - 20.51e-6) * 1e9
print at_casp_a_ns
let m_casp_b = (abs(@m.xdut.xcore.xm3b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm3b.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_casp_b_mv find m_casp_b at=20.5u
meas tran margin_casp_b_mv min m_casp_b from=20.5u to=20.98u
meas tran at_casp_b min_at m_casp_b from=20.5u to=20.98u
let at_casp_b_ns = (at_casp_b - 20.51e-6) * 1e9
print at_casp_b_ns
let m_out_a = (abs(@m.xdut.xcore.xm5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm5a.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_out_a_mv find m_out_a at=20.5u
meas tran margin_out_a_mv min m_out_a from=20.5u to=20.98u
meas tran at_out_a min_at m_out_a from=20.5u to=20.98u
let at_out_a_ns = (at_out_a - 20.51e-6) * 1e9
print at_out_a_ns
let m_out_b = (abs(@m.xdut.xcore.xm5b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm5b.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran quiet_out_b_mv find m_out_b at=20.5u
meas tran margin_out_b_mv min m_out_b from=20.5u to=20.98u
meas tran at_out_b min_at m_out_b from=20.5u to=20.98u
let at_out_b_ns = (at_out_b - 20.51e-6) * 1e9
print at_out_b_ns
let m_mirror_a = (abs(@m.xdut.xcore.xm4a1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm4a1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran quiet_mirror_a_mv find m_mirror_a at=20.5u
meas tran margin_mirror_a_mv min m_mirror_a from=20.5u to=20.98u
meas tran at_mirror_a min_at m_mirror_a from=20.5u to=20.98u
let at_mirror_a_ns = (at_mirror_a - 20.51e-6) * 1e9
print at_mirror_a_ns
let m_mirror_b = (abs(@m.xdut.xcore.xm4b1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm4b1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran quiet_mirror_b_mv find m_mirror_b at=20.5u
meas tran margin_mirror_b_mv min m_mirror_b from=20.5u to=20.98u
meas tran at_mirror_b min_at m_mirror_b from=20.5u to=20.98u
let at_mirror_b_ns = (at_mirror_b - 20.51e-6) * 1e9
print at_mirror_b_ns
let m_fixed_a = (abs(@m.xdut.xcore.xm8a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm8a.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran quiet_fixed_a_mv find m_fixed_a at=20.5u
meas tran margin_fixed_a_mv min m_fixed_a from=20.5u to=20.98u
meas tran at_fixed_a min_at m_fixed_a from=20.5u to=20.98u
let at_fixed_a_ns = (at_fixed_a - 20.51e-6) * 1e9
print at_fixed_a_ns
let m_fixed_b = (abs(@m.xdut.xcore.xm8b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm8b.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran quiet_fixed_b_mv find m_fixed_b at=20.5u
meas tran margin_fixed_b_mv min m_fixed_b from=20.5u to=20.98u
meas tran at_fixed_b min_at m_fixed_b from=20.5u to=20.98u
let at_fixed_b_ns = (at_fixed_b - 20.51e-6) * 1e9
print at_fixed_b_ns
.endc
.end
