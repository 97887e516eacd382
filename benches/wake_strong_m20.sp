* wake-up on the code at -20 dBm
.param pdbm=-20 code=11829 sent=11829
.model javrik_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/javrik_logic.vvp"]
VENV ENV 0 pwl(0u 0 32.2u 0 32.25u 1 37.2u 1 37.25u 0 42.2u 0 42.25u 1 57.2u 1 57.25u 0 72.2u 0 72.25u 1 82.2u 1 82.25u 0 87.2u 0 87.25u 1 92.2u 1 92.25u 0 97.2u 0 97.25u 1 102.2u 1 102.25u 0)
.include benches/javrik_wake.inc
.end
