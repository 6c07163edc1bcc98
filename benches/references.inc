* ----------------------------------------------------------------------------
* references.inc  Reference sources, source impedance and decoupling
* ----------------------------------------------------------------------------

* Every reference reaches its port through 10 Ohm of source and wiring and is
* decoupled there by 100 pF. vladder is a second VREF source stacked on the
* vpre source, so the ladder's energy is counted at VREF. Benches measure
* energy and current at the ideal sources, which includes the loss in the
* series resistors.

* ============================================================================
* Sources
* ============================================================================

vvpre     vpre_src     0         {vpre}
vvref     vref_src     0         {vref}
vvladder  vladder_src  vpre_src  {vref}

* ============================================================================
* Source and wiring resistance
* ============================================================================

rvpre     vpre_src     vpre      10
rvref     vref_src     vref      10
rvladder  vladder_src  vladder   10

* ============================================================================
* Decoupling at the ports
* ============================================================================

cvpre     vpre         0         100p
cvref     vref         0         100p
cvladder  vladder      0         100p
