Model local hides a function
============================

The closed-loop Verilator bench stopped with VARHIDDEN in the sign-off run
of .ci/run on a clean clone of commit 63a6da6, so logic_bench_failures and
logic_bench_checks gave no value and the planted logic fault could catch
nothing. The model's share function declared a local named level, which hid
the function level that the node-corrected count had added. Icarus accepts
the shadowing, so make model and make transfer ran. The local was renamed
(closed), and make logic-bench gives 0 failures of 8425890 checks again.
