# Noise figure bench

The mixer's double-sideband noise figure at a 10 MHz IF is measured by benches/noise.py. We
cannot use a transient for it directly, because ngspice has no device noise in a transient, so
the bench runs in three passes on the supply bench's circuit (the LO running, the trim held by
DC sources at the register's reset code or loaded serially at any other, the IF loads in place).

1. A noiseless transient with a -40 dBm tone at 2.41 GHz. From its window (160 to 260 ns, 240 LO
   periods and one IF period) come the conversion gain from the source's EMF to the IF, and each
   noisy element's terminal voltages at a number of points of the LO period, averaged over the
   window's periods.
2. One .noise run of islands. Every noisy element is copied from the netlist once per LO phase,
   its terminals held at that phase's voltages and its drain current sensed into one noiseless
   output. Its own contribution gives its current noise density, at 2.41 GHz for the elements
   whose noise reaches the IF through the quad's switching and at 10 MHz for those at the IF
   itself (which keeps the IF side's flicker noise).
3. Several transients with no tone, side by side, each with its own seed. A white noise current
   per element runs between its drain and source (or a resistor's ends), its amplitude following
   the element's density over the LO period, and the two source resistors add their noise at
   290 K. The IF differential noise density is averaged over the bins from 5 to 15 MHz of every
   record.

The noise figure is that density over the source's share at the same output, which is the
source's noise density 4kT0 (100 ohm) in each of the two sidebands at 10 MHz from the LO, at the
measured conversion gain: F = S_out / (2 G^2 4 k T0 100). The source's noise folded from the LO's
harmonics counts as added noise.

Left out are the devices' gate noise (the islands hold their gates at ideal sources), the
flicker noise of the RF elements and of the quad, and the bias network and the LO gates' bias
resistors, whose noise is common to both sides. The bench prints nf_dsb_db with the gain and
output density it came from, and the density of each element kind read in pass 2; it judges
nothing against the limits.
