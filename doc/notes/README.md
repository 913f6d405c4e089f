# Design notes

Each note records one design failure met on the way: what was seen, in which run, its
cause and the fix. Notes written before the first landing name commits of that earlier
work, which never reached this repository's history; their figures are from those runs
and are kept as the record of what was tried.
