# Guard rings and the ring check

Every array of the library sits in one tap ring of its own type. An NMOS array has a p+ tap ring
(mvpsd) on VSS, and a PMOS array has an n+ tap ring (mvnsd) on VDD with the n-well reaching 0.33 um
past it (diff/tap.19). The ring lies 0.5 um from everything drawn inside, past difftap.15b. It is
0.41 um wide, with one licon and one mcon every 0.4 um, and li and metal1 run all the way round.
Every row's rail track runs into both side walls on metal1, and tap stripes of the same type cross
the array under every row pair, so that no diffusion is more than 15 um from a tap (LU.2). The
code is aucgmc/primitives/guard_ring.py.

## Shared walls

A primitive draws its content first and hands over what its ring must take in: the inside edge of
the tap, the metal1 that runs into the walls and the tap stripes (guard_ring.Enclosed). One call of
guard_ring.enclose then draws one ring around one or several such parts. Parts of the same type
placed side by side, one tap width apart, share the wall between them, and the ring takes the
height of the tallest part. A single part gives exactly the ring that each primitive draws alone.

The test cell prim_ring_shared holds the NMOS bank and the nfet quad in one p+ ring, with the quad
at the bank's right and the bottoms aligned. It passes drc, lvs and pex in `signoff run
signoff/prims.toml`.

| Cell | Size in the build (um) | Area in signoff (um2) |
|---|---|---|
| prim_bank_n | 175.0 x 86.2 | 15192 |
| prim_quad_n | 92.5 x 26.8 | 2524 |
| prim_ring_shared | 267.1 x 86.2 | 23169 |

The shared wall saves one wall and one ring spacing against the two cells abutted with their own
rings, 0.41 um of width. The shared cell is larger than the two cells' areas added, because the
quad's part of the ring is as tall as the bank. For parts of similar height the shared wall is the
whole saving; for this pair a designer would rather place the quad below the bank, which the ring
does not do yet (parts are placed left to right only).

## Ring check

aucgmc/checks/rings.py is a KLayout script on the GDS, run as
`klayout -b -r aucgmc/checks/rings.py -rd gds=FILE`, and `make check-rings` runs it on every GDS
under build/gds. It flattens the single top cell and takes every gate as poly over diff. A gate
over n+ diffusion outside the n-well is an nfet and must lie in a hole of the merged p+ tap (outside
the n-well). A gate over p+ diffusion inside the n-well is a pfet and must lie in a hole of the
merged n+ tap inside the n-well. A ring with any gap has no hole, so it fails. Each gate that fails
is printed with its place, and the check exits non-zero. A missing or garbled file, a GDS without
a cell or with more than one top cell also fail; a GDS without any gate passes with a note.

The planted fault guard_ring_deleted (tests/faults/guard_ring_deleted.patch) draws the NMOS bank
without its ring, and signoff's fault check requires `make check-rings` to fail on it with "not
inside a closed tap ring". On the built cells the check reads 330 gates for prim_bank_n, 332 for
prim_bank_p, 53 for prim_quad_n, 383 for prim_ring_shared and 4 for prim_tg, none of them outside
its ring (`make check-rings` on the commit that added the shared ring).
