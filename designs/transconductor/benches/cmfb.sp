cmfb bench: correction current at idle and its range, with a common-mode current forced into both outputs
vdd vdd 0 {vdd}
vref vref 0 2.5
ibias 0 ibias 20u
vac ac_diff 0 dc 0
vdc dc_diff 0 0
eacp vacp vref ac_diff 0 0.5
eacn vacn vref ac_diff 0 -0.5
edcp vdcp vref dc_diff 0 0.5
edcn vdcn vref dc_diff 0 -0.5
xdut vacp vacn vdcp vdcn outp outn snsp snsn vref ibias vdd 0 transconductor
vload outp load 0
rload load outn 400
xsense snsp snsn vref 0 rsense

* equal common-mode currents into OUTP and OUTN, the second copied from the first
icommon 0 forced dc 0
vforced forced outp 0
fcommon 0 outn vforced 1

.control
set num_threads=1

* current that the cmfb sinks from CORP and CORN, the correction sinks less the fixed sources, with
* the common-mode current forced into each output at idle, at 60 uA either way and at 150 uA either
* way, which is past the range
foreach forced 0 60u -60u 150u -150u
  alter icommon dc=$forced
  op
  let sink_p = 0
  let sink_n = 0
  foreach unit 1 2 3 4 5 6 7 8
    let sink_p = sink_p + @m.xdut.xcmfb.xkp{$unit}.msky130_fd_pr__nfet_g5v0d10v5[id]
    let sink_n = sink_n + @m.xdut.xcmfb.xkn{$unit}.msky130_fd_pr__nfet_g5v0d10v5[id]
  end
  foreach unit 1 2 3 4
    let sink_p = sink_p - @m.xdut.xcmfb.xcasp{$unit}.msky130_fd_pr__pfet_g5v0d10v5[id]
    let sink_n = sink_n - @m.xdut.xcmfb.xcasn{$unit}.msky130_fd_pr__pfet_g5v0d10v5[id]
  end
  let common_mode = 1000 * ((v(outp) + v(outn)) / 2 - v(vref))
  set correction_p_$forced = "$&sink_p"
  set correction_n_$forced = "$&sink_n"
  set common_mode_$forced = "$&common_mode"
end

let correction_p_ua = 1e6 * $correction_p_0
let correction_n_ua = 1e6 * $correction_n_0
echo "correction_p_ua = $&correction_p_ua"
echo "correction_n_ua = $&correction_n_ua"

* range, the lesser of the two outputs
let range_sink_ua = 1e6 * min($correction_p_150u, $correction_n_150u)
let range_source_ua = -1e6 * max($correction_p_-150u, $correction_n_-150u)
echo "range_sink_ua = $&range_sink_ua"
echo "range_source_ua = $&range_source_ua"
echo "vcm_sink_60_mv = $common_mode_60u"
echo "vcm_source_60_mv = $common_mode_-60u"
.endc
.end
