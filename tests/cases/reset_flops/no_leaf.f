tests/cases/reset_flops/top.sv
