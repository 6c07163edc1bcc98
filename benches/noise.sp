Wesmar noise bench: input noise of the comparator, estimated from .noise
* ----------------------------------------------------------------------------
* noise.sp  Input-referred comparator noise from the frozen first stage
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate. The first stage is frozen at
* mid-integration (clock high, both first-stage nodes held 0.225 V below vdd,
* half of the 0.45 V fall at which the second stage fires), and the noise of
* the current into those nodes is referred to the input by .noise. Integrating
* for tint filters it by sinc^2(pi f tint), so the variance is the input
* spectrum weighted by that filter, from 50 kHz (one 20 us awake window) up.

.include ../spice/comparator.sp

* KLU, which the other benches use, has no noise analysis
.options sparse

.param tap={vpre + 7.5 * vref / 18}
.param frozen={vdd - 0.225}
.csparam half={vdd / 2}
.csparam fire={vdd - 0.45}

vvdd      vdd    0   {vdd}
vtap      tap    0   {tap}
vin       inp    tap dc 0 ac 1

* ============================================================================
* Integration time of a clocked copy with equal inputs
* ============================================================================

vclk      clk    0   pulse(0 {vdd} 1n 50p 50p 5n 10n)
xclocked  tap tap tap tap clk decision decision_b ready vdd 0 vdd comparator

* ============================================================================
* Frozen copy
* ============================================================================

vhigh     high   0   {vdd}
xfrozen   inp tap tap tap high frozen_d frozen_db frozen_r vdd 0 vdd comparator
vsense_p  xfrozen.first_p hold_p 0
vsense_n  xfrozen.first_n hold_n 0
vhold_p   hold_p 0   {frozen}
vhold_n   hold_n 0   {frozen}

* Differential current into the first-stage nodes, 1 V per A
hsense_p  out_p  0   vsense_p 1
hsense_n  out_n  0   vsense_n 1

.control
set num_threads=1
tran 5p 4n
meas tran tint trig v(clk) val=$&half rise=1 targ v(xclocked.first_p) val=$&fire fall=1
noise v(out_p,out_n) vin dec 50 10k 1T
setplot noise1
let x = 3.14159265 * frequency * tran1.tint
let weight = (sin(x) / x)^2
let band = (frequency ge 50k) * frequency * ln(10) / 50
let terms = inoise_spectrum^2 * weight * band
let input_noise_mv = sqrt(mean(terms) * length(terms)) * 1000
print input_noise_mv
echo "input_noise_mv is an estimate from .noise on the frozen first stage"
.endc
