Deck that reads part of its netlist from standard input
* ============================================================================
* reads_stdin.spice  Divider with an include of standard input
* ============================================================================

V1 a 0 dc 1
R1 a b 1k
R2 b 0 1k
.include /dev/stdin

.control
set num_threads=1
op
let ratio = v(b) / v(a)
echo "ratio = $&ratio"
.endc
.end
