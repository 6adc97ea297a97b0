.subckt pass_stage A B C D
R1 A B 1k
.ends pass_stage
