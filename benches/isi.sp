* zero after one: a 5 us one at -30 dBm through the match, then the late sample of a zero
.param pdbm=-30
.include benches/javrik_isi.inc
.end
