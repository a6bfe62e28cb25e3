hydrofilter follower body factor n = gs / gm3 at the operating point
.include design/hydrofilter.spice
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
op
let gm_first = @m.xdut.xbq1.xm3p.msky130_fd_pr__nfet_01v8[gm]
let gs_first = gm_first + @m.xdut.xbq1.xm3p.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xbq1.xmfp.msky130_fd_pr__nfet_01v8[gds]
let gm_second = @m.xdut.xbq2.xm3p.msky130_fd_pr__nfet_01v8[gm]
let gs_second = gm_second + @m.xdut.xbq2.xm3p.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xbq2.xmfp.msky130_fd_pr__nfet_01v8[gds]
let n_first = gs_first / gm_first
let n_second = gs_second / gm_second
let gm3_first_us = 1e6 * gm_first
let gm3_second_us = 1e6 * gm_second
echo "n_first = $&n_first"
echo "n_second = $&n_second"
echo "gm3_first_us = $&gm3_first_us"
echo "gm3_second_us = $&gm3_second_us"
.endc
.end
