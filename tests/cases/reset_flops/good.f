tests/cases/reset_flops/leaf.sv
tests/cases/reset_flops/top.sv
