Resistor divider for the runner tests
* ============================================================================
* divider.spice  Resistor divider with a raw file and a printed value
* ============================================================================

V1 a 0 dc 1
R1 a b 3k
R2 b 0 1k

.control
set num_threads=1
dc v1 0 2 0.5
write divider.raw
op
let ratio = v(b) / v(a)
echo "ratio = $&ratio"
.endc
.end
