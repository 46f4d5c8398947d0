Deck whose raw file is replaced by a garbled one
* ============================================================================
* garbled_raw.spice  Good run, garbled raw file
* ============================================================================

V1 a 0 dc 1
R1 a b 1k
R2 b 0 1k

.control
set num_threads=1
dc v1 0 1 0.5
write garbled.raw
shell cp {garbled} garbled.raw
.endc
.end
