# Flow report excerpts

These files feed tests/test_flow.py. `route_clean.json`, `report.json`, `sta_slow.log`, `sta_fast.log`
and `sta_unconstrained.log` are cut from a run of `python -m ringstore.flowbench` on the sequencer
(the last one with the SDC's CLR port misnamed). The route file keeps only the detailed-route keys and
the report file only the final timing and design keys. The other files are edited copies: a route that
ended with 3 DRC errors, a route file without its total, one cut in half, a negative setup slack, an
STA session that stopped after its setup line, and one whose slack is INF.
