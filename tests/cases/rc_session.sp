rc_session: 1 kohm and 1 nF from a source that steps, for the session tests
* ----------------------------------------------------------------------------
* rc_session.sp  RC charging for tests/test_session.py
* ----------------------------------------------------------------------------
vsource in  0  dc 1
rseries in  out 1k
cload   out 0  1n
.ic v(out)=1
.end
