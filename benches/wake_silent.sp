* no wake-up without input
.param pdbm=-30 code=11829 sent=-1
.model javrik_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/javrik_logic.vvp"]
VENV ENV 0 0
.include benches/javrik_wake.inc
.end
