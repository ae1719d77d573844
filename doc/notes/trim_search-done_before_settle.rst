trim_search: done before the last write had settled
=====================================================

The first trim loop run on the extracted macro (``trim_loop`` bench, 100 ps step) raised done at
the same edge as the write of the last decision. Where that decision cleared bit 0, the code
changed at done, and the three triggers after done came 15, 35 and 55 ns after the write, well
inside the 145 ns that the macro takes to settle after a TRIM write. At sf (code 27 to 26) the
third trigger after done gave 5.095 ns against 5.020 ns 200 ns later and 5.026 ns for the Python
procedure's run at the same code, and at slow 5.065 ns against 4.993 ns. The row still held, by
5 ps at sf, but only because the error had mostly decayed, and a user who samples from done on
would have seen delays up to 5.14 ns for the first triggers.

The search now waits SETTLE_CYCLES more edges after the last decision before done rises, in a
state of its own (FINISH), so done comes 220 ns after the last write. A search takes 71 edges
instead of 60. The logic bench now fails a case whose done rises less than the macro model's
200 ns after the last TRIM write; against the old logic it fails 50 of the 90 cases. With the
wait, the third trigger after done at sf gives 5.018 ns.
