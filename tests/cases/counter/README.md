# Counter bench cases (hand-written)

Short case files for `tests/test_counter_bench.py`, in the format that `ridge/counter_streams.py`
writes for the counter's Icarus bench (one line a rising edge: `start obs done count`, the inputs
before the edge and the outputs expected after it; `#` comments; a last line `end EDGES`). None is
long enough to close a 4,096-clock window: they hold the start, the counting and a restart.

- `short_ok.txt`: a start, six edges counted, a restart; the bench must find no failure.
- `wrong_count.txt`: the same with one expected count one too high; must fail.
- `start_edge_counts.txt`: expected counts as if the start edge itself added OBS; must fail.
- `garbled.txt`: a line with a letter in place of OBS; must fail.
- `no_end.txt`: the `end` line missing; must fail.
- `end_mismatch.txt`: `end` declares one edge more than the file holds; must fail.
