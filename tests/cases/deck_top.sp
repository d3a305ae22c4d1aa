deck with a nested include
.include deck_part.inc
.model controller d_cosim sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]
.end
