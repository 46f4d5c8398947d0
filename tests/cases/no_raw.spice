Deck that names a raw file it never writes
* ============================================================================
* no_raw.spice  Raw file named but never written
* ============================================================================

V1 a 0 dc 1
R1 a 0 1k

.control
set num_threads=1
op
if 0
  write no_raw.raw
end
.endc
.end
