# Logic tables: the corner run timed out in the ring's start curve

The corner tables of the logic bench (`signoff sim tests/logic/tables.toml tables`) ran at tt, ss
and ff side by side on 23 Dec 2026 from 12:21 UTC and all three stopped at the bench's 15-minute
time-out. The ring, pump, filter and delay tables were written; the ring's start curve, which the
tables run has characterised since it was added to the corner tables, was still running. Its
transient covers 2.5 us after ring_en and took about 25 minutes at ff on a loaded machine.

The bench's time-out is now 60 minutes. The rerun from 12:41 UTC wrote all seven tables at each
corner, ff last at 13:13 UTC.
