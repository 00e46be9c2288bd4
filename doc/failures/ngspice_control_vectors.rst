ngspice: string tests and one-element vectors in .control
=========================================================

The first ctia_loop run visited every state as if it were 1x integrating.
`if $mode eq 'int2x'` is evaluated as a vector expression, so the string test
never held and no pin changed. A later single-state check built its lists with
`compose NAME values 1`, which makes a scalar, and indexing it failed, again
leaving the pins untouched while the run went on.

The bench now steps an integer index into `compose` lists of seven values,
and the margins move from state to state as the load does.
