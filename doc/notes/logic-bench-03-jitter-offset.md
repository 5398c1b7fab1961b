# logic-bench-03: the jitter case never put DIV across the sampling edge

Symptom: a trial fault, LOL's tolerance written `>= 33 || <= 31` in place of `>= 34 || <= 30`
(off by one), passed the jitter case (DIV at the logic's pin on REF's rising edge +-50 ps for eight
lock windows).

Cause: the case shifted DIV's edges by -T_REF/2 from the plant's (which fall near REF's falling
edge, 2 ns after the rising edge that the plant answers from), so they fell near the rising edge
already past; the harness clamps an edge in the past to the present, so every fall came 1-50 ps
after the sampling edge and no window ever counted 31 or 33 (the dump showed every fall 1-50 ps
after a rising edge).

Fix (commit e869439): the shift is +T_REF/2, onto the next rising edge, so falls land on both sides
of it; and the case holds sixteen windows in place of eight. With that the off-by-one fault fails
the case (locked falls) and the clean RTL passes it (windows of 31-33 never trip the two-count rule).
The fault kept for signoff is another one (logic-bench-01): this one's catch rests on where the
seeded jitter puts the edges.
