* sampler seen from the lnta output in band, as a linear network
*
* Each side of dec is switched for a quarter of the LO period onto a node whose cell
* charge is reset or read between uses, so in band it takes the charge gm v / (2 Fc)
* every half period from a cell of Ccell. Its fundamental current then equals the
* current into a resistance Rsc = 1 / (sqrt(2) pi Fc Ccell), 1.30 kohm at Ccell = 0.4 pF.
* Rsc is drawn here as one rppd unit to vcm, so it moves with the resistor corner and
* not with 1/Ccell as the real sampler does. Cdec is the sampler's own 2 pF coupling
* capacitor. The capacitance on dec that every window recharges is the drains of the
* four 24 um sampling switches (61 fF from an AC probe of the switches at vcm) and
* 30 fF of wiring. The rotated history capacitor appears between the two sides.

.subckt sampler_lti out_p out_n vcm vss

* coupling capacitors, as in the sampler
xcdec_p out_p dec_p cap_cmim w=36.45u l=36.45u
xcdec_n out_n dec_n cap_cmim w=36.45u l=36.45u

* switch junctions and wiring on dec, 90 fF
xcpar_p dec_p vss cap_cmim w=7.7u l=7.7u
xcpar_n dec_n vss cap_cmim w=7.7u l=7.7u

* charge sampling, Rsc a side
xrsc_p dec_p vcm vss rppd w=2u l=9.8u
xrsc_n dec_n vcm vss rppd w=2u l=9.8u

* history capacitor, 1.2 pF
xhist dec_p dec_n cap_cmim w=28.2u l=28.2u

.ends sampler_lti
