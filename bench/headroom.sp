* headroom -- Vds margin of the stacked core devices, quiet and once settled
.include include/settle_step.inc

.control
* margins are read from the operating quantities of one unit of each group
set pdevices = ( xmt0 xm1a1 xm1b1 xmpa0 xmpb0 xm3a xm3b xm5a xm5b )
set ndevices = ( xmsa0 xmsb0 xm2a0 xm2b0 xm4a1 xm4b1 xm8a xm8b )
save v(outp) v(outn)
foreach dev $pdevices
  save @m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach dev $ndevices
  save @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
tran 0.5n 20.985u 20.4u 0.5n

* settling instant of the 0.5 V step, last exit from the 0.1 % band
let vod = v(outp) - v(outn)
meas tran vod_final avg vod from=20.97u to=20.985u
let error = abs(vod - vod_final)
meas tran t_settle when error=0.5m cross=last
let settle_ns = (t_settle - 20.51e-6) * 1e9
print settle_ns

* worst margin, quiet before the step and from the settling instant on
let headroom_mv = 1e6
let slewing_mv = 1e6
foreach dev $pdevices
  let margin = (abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  meas tran quiet_{$dev}_mv find margin at=20.5u
  meas tran settled_{$dev}_mv min margin from=$&t_settle to=20.98u
  meas tran slewing_{$dev}_mv min margin from=20.51u to=$&t_settle
  let headroom_mv = min(headroom_mv, min(quiet_{$dev}_mv, settled_{$dev}_mv))
  let slewing_mv = min(slewing_mv, slewing_{$dev}_mv)
end
foreach dev $ndevices
  let margin = (abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  meas tran quiet_{$dev}_mv find margin at=20.5u
  meas tran settled_{$dev}_mv min margin from=$&t_settle to=20.98u
  meas tran slewing_{$dev}_mv min margin from=20.51u to=$&t_settle
  let headroom_mv = min(headroom_mv, min(quiet_{$dev}_mv, settled_{$dev}_mv))
  let slewing_mv = min(slewing_mv, slewing_{$dev}_mv)
end
print headroom_mv slewing_mv
.endc
.end
