Deck whose control block never ends
* ============================================================================
* endless_loop.spice  Control block that loops for ever
* ============================================================================

V1 a 0 dc 1
R1 a 0 1k

.control
set num_threads=1
let count = 0
while 1
  let count = count + 1
end
echo "count = $&count"
.endc
.end
