* pixel shell as Magic writes it, with the values split over two lines of one pair
.subckt pixel_shell PLATE SHIELD GND
Cw0 GND PLATE 9.0e-15
Cw1 GND SHIELD 63.5f
Cw2 PLATE SHIELD 1.5e-14
Cw3 SHIELD PLATE 4.5e-15
.ends pixel_shell
