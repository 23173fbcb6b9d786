* enable held high through 50 ohm
ven en_src 0 {vdd}
ren en_src en 50
