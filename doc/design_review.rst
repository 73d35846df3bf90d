ALSIS design review: cases from the second review of the plan
=============================================================

Cases found by reading the plan (architecture, Logic and sequence) and the specification that
held for the plan as written. Each names the change that handles it and the test that shows it.
The project's review table of findings DR-0 to DR-11 stands in "ALSIS review table".

1. A start held past done made the next start do nothing
--------------------------------------------------------

The plan's state machine armed a new request only after it had seen start low on a clock edge.
The ring stops at done, so a start that falls after done is never seen low; the next rising
start wakes the ring, but the state machine still waits for a low, no conversion runs and done
stays high over the old count.

Handled in the logic (rtl/alsis_ctrl.sv): the request flop is clocked by start itself and held
clear while busy, so only a rising start after busy falls sets it, with no clock and no
"seen low" state. The logic bench (python3 benches/logic.py, checks in rtl/alsis_ctrl_tb.sv)
runs two conversions in a row with start held past done each time and checks that the second
one runs and that start held high does not restart a conversion.

2. Done stayed high for several ring periods after a new start
--------------------------------------------------------------

In the plan, done was cleared by the state machine only after the request had woken the ring
and passed two synchroniser flops, several microseconds at the slowest ring. A host polling
done just after a start found it high and read the previous count as the new result.

Handled in the logic: done and overflow are gated with NOT request, so both fall with the rising
start before any clock edge, and their flops are cleared on the edge that sets busy, before the
request clears. The logic bench checks that done and overflow fall with start before any clock
edge, and that a start that stays low leaves done high.
