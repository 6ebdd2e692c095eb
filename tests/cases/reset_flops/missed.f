tests/cases/reset_flops/leaf_missed.sv
tests/cases/reset_flops/top.sv
