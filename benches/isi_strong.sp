* zero after a strong one: a 5 us one at -10 dBm through the match, then the late sample of a zero
.param pdbm=-10
.include benches/javrik_isi.inc
.end
