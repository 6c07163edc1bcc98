Known-answer case of the bench-side threshold search
* ----------------------------------------------------------------------------
* search_known.sp  Search against an ideal comparator of known threshold
* ----------------------------------------------------------------------------

* The comparator is high when level lies above ref + threshold. With mode 1
* its output sits at mid-supply, a garbled decision that the guard must count.
.include ../../benches/search.inc
.param threshold = 7.3m mode = 0
.param search_area = 1.1n period = 10n wide = 32m
.func edge(k) {5n + k * period}

vsupply   supply 0 1.8
vref      ref    0 0.9
bdecide   decision 0 v = {mode} > 0.5 ? 0.9 : (v(level) > v(ref) + {threshold} ? 1.8 : 0)
vwindow   window 0 pulse(0 1 {edge(0)+6n} 0.1n 0.1n 1n {period})
bclock    clock  0 v = floor((time - 5n) / {period})
bstride   stride 0 v = (v(clock) >= 2 && v(clock) <= 13 ? wide * pow(0.5, v(clock) - 2) : 0)
bupdate   update 0 v = v(window) * v(stride)
bgate     gate   0 v = v(window) * (v(stride) > 0 ? 1 : 0)
vrestart  restart 0 0
vstart    start   0 0
xsearch   ref decision gate update restart start level guard supply search
bfound    found 0 v = v(level) - v(ref)

.control
set num_threads=1
tran 0.1n 150n
meas tran found_mv find v(found) at=145n
meas tran guard_count find v(guard) at=145n
let found_mv = found_mv * 1000
print found_mv guard_count
.endc
.end
