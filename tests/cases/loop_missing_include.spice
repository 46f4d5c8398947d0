loop: bench that includes a file that is not there
* ============================================================================
* loop_missing_include.spice  Include of a file that is not there
* ============================================================================

.include benches/none.spice
.control
set num_threads = 1
.endc
.end
