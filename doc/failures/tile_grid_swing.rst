Tile clock grid does not swing at slow_cold with minimum-length drivers
=====================================================================

**Seen in** the first cut of the smaller tile pipeline, in ``sweeps/tile_load.sp`` at slow_cold. The
tile drew 17.3 uA at 0.42 V and activity 0, where the grid's wire and drivers had been sized for
about 30 uA. The tile alone, clocked from a pulse source at the replica's period, showed why. With
32 drive units of minimum length (379 um of NMOS) on 51 pF of grid wire, the grid rose to the rail
but fell only to 0.28 V, at 0.42 V (period 1.52 us) and at 0.48 V (period 276 ns) alike. The
switched charge was then far below C times V, and it no longer followed vdd the way a wire load
does.

**Cause.** At ss and 0 C a minimum-length NMOS is deep in subthreshold at these supplies. With gate
and drain at 0.42 V it conducts 84 nA/um, against 1.5 uA/um at L = 0.3 um, because the kit's NMOS
threshold falls with channel length. The PMOS gains less from the longer channel (62 against
165 nA/um), so at L = 0.13 um the two were about equal and both too weak.

**Fix.** At slow_cold the grid and data drivers are 0.3 um long, and their PMOS is three times as
wide as their NMOS. The grid wire was cut to 45 pF with 16 drive units. Clocked at
the replica's period, the tile's grid then swings from rail to rail at 0.42 and 0.48 V. At typ and fast_hot the drivers
stay at minimum length, because there their own gate load would otherwise be most of the tile's
switched charge.

When the idle logic was cut back (failure note "Tile idle logic puts a nanofarad on vdd at
slow_cold"), the grid at slow_cold grew to 67 pF with 24 drive units, the same drive per
picofarad. Clocked alone at the replica's period in a deck kept outside the repository, it still
swings from rail to rail at 0.42 and 0.48 V.
