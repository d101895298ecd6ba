* TopMetal2 over Metal5 through a 20 um hole in a TopMetal1 shield, as Magic writes it

.subckt plate_cplate_20
C0 UPPER SHIELD 17.447f
C1 LOWER SHIELD 56.0308f
C2 UPPER LOWER 2.57f
C3 UPPER sub 4.988f
C4 SHIELD sub 7.57272f
C5 LOWER sub 15.8219f
.ends
