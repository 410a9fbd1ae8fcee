# Decode collapse ahead of synthesis

# Collapse the logic to two levels and rebuild it before the flow maps it
# Elaborated as written, the best-match search and the count correction become
# a chain of comparators and adders about 4.5 ns deep at the slow corner, twice
# the write budget. The decode has only 17 inputs (the latches, the count, the
# flag and the overflow), so ABC can collapse it whole, and exactly.
synth -top $::env(DESIGN_NAME) -flatten -run :fine
techmap
opt
abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX -script {+strash;collapse;strash;dch;balance;map}
opt_clean
