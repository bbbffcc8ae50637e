gm/ID sweep of one sky130 1.8 V finger

* SETUP
* sweep.sh writes setup.spice into the run folder. It loads the corner, sets
* the temperature and nmos, and places fingers X1 to X11, one per length, on
* nodes d, g, 0 and b.
.include setup.spice
.csparam nmos={nmos}
.param polarity={2*nmos-1}

* BIAS
* The sources carry magnitudes and the E sources mirror them for the pfet,
* whose source stays at ground. Every finger sits on the same nodes, so one
* sweep covers all lengths.
Vgs gs 0 dc 0
Vds ds 0 dc 0
Vsb sb 0 dc 0
Eg g 0 gs 0 {polarity}
Ed d 0 ds 0 {polarity}
Eb b 0 sb 0 {-polarity}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if nmos > 0.5
  set fet = nfet_01v8
else
  set fet = pfet_01v8
end
set fingers = ( 1 2 3 4 5 6 7 8 9 10 11 )

* SAVED VECTORS
save v(gs) v(ds) v(sb)
foreach n $fingers
  set inst = @m.x{$n}.msky130_fd_pr__{$fet}
  save {$inst}[l] {$inst}[w] {$inst}[id] {$inst}[gm] {$inst}[gds] {$inst}[gmbs] {$inst}[vdsat]
  save {$inst}[cgg] {$inst}[cgs] {$inst}[cgd] {$inst}[cgso] {$inst}[cgdo] {$inst}[cgbo]
end

* SWEEP
set bodies = ( 0 0.1 0.2 0.3 0.4 0.6 0.8 1.0 1.2 1.5 1.98 )
let k = 0
foreach vsb $bodies
  alter vsb dc = $vsb
  dc vds 0 1.98 0.09 vgs 0 1.98 0.045
  foreach n $fingers
    set inst = @m.x{$n}.msky130_fd_pr__{$fet}
    wrdata sweep_{$n}_{$&k}.txt v(gs) v(sb) {$inst}[l] {$inst}[w] {$inst}[id] {$inst}[gm] {$inst}[gds] {$inst}[gmbs] {$inst}[vdsat] {$inst}[cgg] {$inst}[cgs] {$inst}[cgd] {$inst}[cgso] {$inst}[cgdo] {$inst}[cgbo]
  end
  let k = k + 1
end

* SERIES RESISTANCE
* The kit puts nrs and nrd squares of source/drain sheet outside the BSIM4
* core, so gm and gds are quoted at the internal nodes. One strongly-on point
* per finger gives Rs from the internal body bias and Rs + Rd from the
* internal drain bias, and the table script refers gm and gds to the pins.
alter vsb dc = 0
alter vgs dc = 1.98
alter vds dc = 1.98
op
foreach n $fingers
  set inst = @m.x{$n}.msky130_fd_pr__{$fet}
  wrdata series_{$n}.txt v(ds) {$inst}[id] {$inst}[vbs] {$inst}[vds]
end
.endc

.end
