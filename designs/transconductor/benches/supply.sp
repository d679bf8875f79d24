supply bench: VDD current of each branch at idle
vdd vdd 0 {vdd}
vref vref 0 2.5
ibias 0 ibias 20u
vac vacp vref 0
vacn vacn vref 0
vdcp vdcp vref 0
vdcn vdcn vref 0
xdut vacp vacn vdcp vdcn outp outn snsp snsn vref ibias vdd 0 transconductor
rload outp outn 400
xsense snsp snsn vref 0 rsense

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vdd)
echo "idd_ua = $&idd_ua"
let counted = 0

* iamp, every pfet whose source is on VDD, by group of repeated units
set pfet = msky130_fd_pr__pfet_g5v0d10v5
set nfet = msky130_fd_pr__nfet_g5v0d10v5
foreach group xpxo xpyo xpxs xpys
  let branch = 0
  foreach unit 1 2 3 4 5 6 7 8 9 10
    let branch = branch + @m.xdut.xamp.{$group}{$unit}.{$pfet}[id]
  end
  let branch_ua = 1e6 * branch
  let counted = counted + branch
  echo "iamp_{$group}_ua = $&branch_ua"
end
foreach group xda xdb
  let branch = 0
  foreach unit 1 2 3 4
    let branch = branch + @m.xdut.xamp.{$group}{$unit}.{$pfet}[id]
  end
  let branch_ua = 1e6 * branch
  let counted = counted + branch
  echo "iamp_{$group}_ua = $&branch_ua"
end
foreach group xcax xcan xcby xcbn xfx xfy xpxd xpyd xpbn
  let branch = @m.xdut.xamp.{$group}1.{$pfet}[id] + @m.xdut.xamp.{$group}2.{$pfet}[id]
  let branch_ua = 1e6 * branch
  let counted = counted + branch
  echo "iamp_{$group}_ua = $&branch_ua"
end
foreach group xcasi xcasp xpb
  let branch_ua = 1e6 * @m.xdut.xamp.{$group}.{$pfet}[id]
  let counted = counted + branch_ua / 1e6
  echo "iamp_{$group}_ua = $&branch_ua"
end

* fvf buffers, source and level shift
foreach buffer xf1 xf2 xf3 xf4
  let branch = @m.xdut.xmult.{$buffer}.xm3.{$pfet}[id] + @m.xdut.xmult.{$buffer}.xm4.{$nfet}[id]
  let branch_ua = 1e6 * branch
  let counted = counted + branch
  echo "fvf_{$buffer}_ua = $&branch_ua"
end

* cmfb
foreach group xfp xfn xfr
  let branch = @m.xdut.xcmfb.{$group}1.{$nfet}[id] + @m.xdut.xcmfb.{$group}2.{$nfet}[id]
  let branch_ua = 1e6 * branch
  let counted = counted + branch
  echo "cmfb_{$group}_ua = $&branch_ua"
end
foreach group xcp xcn
  let branch = 0
  foreach unit 1 2 3 4
    let branch = branch + @m.xdut.xcmfb.{$group}{$unit}.{$pfet}[id]
  end
  let branch_ua = 1e6 * branch
  let counted = counted + branch
  echo "cmfb_{$group}_ua = $&branch_ua"
end
foreach group xtail xbn xpbiasd
  let branch_ua = 1e6 * @m.xdut.xcmfb.{$group}.{$pfet}[id]
  let counted = counted + branch_ua / 1e6
  echo "cmfb_{$group}_ua = $&branch_ua"
end

* bias mirrors of the top
foreach group xvbn xvbpd
  let branch_ua = 1e6 * @m.xdut.{$group}.{$pfet}[id]
  let counted = counted + branch_ua / 1e6
  echo "top_{$group}_ua = $&branch_ua"
end

* whatever no branch above accounts for
let uncounted_ua = idd_ua - 1e6 * counted
echo "uncounted_ua = $&uncounted_ua"
.endc
.end
