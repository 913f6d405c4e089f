# Bench loop: the phase measure refused a locked loop

Seen: bench `loop_swap` at tt with the transistor pfd, cp_int or loop_filter swapped in
(the other blocks behavioural): the bench stopped with "fb edges in the window reach
beyond the ref edges", although the loop was locked (read afterwards from the same
run's edges: pfd 5.7 ppm and 7.3 ps, cp_int 13 ppm and 43 ps, loop_filter 4.0 ppm and
5.2 ps).

Cause: the reference's last edge falls 19 ns before the end of the run; a loop locked
with fb a few ps late puts the last fb edge after it, and the measurement rightly
refuses an fb edge with no ref edge after it.

Fix: the phase figures (`static_phase_error_ps`, `phase_error_max_ps`) take the fb
edges up to one reference period before the end of the run. The measurement's rule
stays as it was.
