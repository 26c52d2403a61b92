# SAFF bits read in the order of their rising edges

The first description of the phase code listed the SAFF bits in the order D3, D5, D0, D2, D4, D6, D1 and called that the toggle order. A small cosine model of the 7-stage ring showed that this is the order of the rising edges only, two states apart. Between two rising edges one other bit falls, and in time the bits toggle in index order (D0 rises, D1 falls, D2 rises and so on). A decoder built on the rising-edge order would have read most words as bubbles. We invert the odd bits instead, which turns the word into a Johnson code in index order, and decode it from its ones count and bit 0. The bench checks every ring clock edge against the cosine word, so a wrong derivation fails there.
