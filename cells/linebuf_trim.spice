* Placeholder until the block is written
.subckt linebuf_trim vdd vss nbias trim4 trim3 trim2 trim1 trim0 fold_a fold_b
rstub vdd vss 1e12
.ends
