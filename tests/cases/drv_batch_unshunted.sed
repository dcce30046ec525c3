# Deliberate test case: crave's batched retention deck without its 1e18 Ohm shunts
# Use: sed -f tests/cases/drv_batch_unshunted.sed on a deck written by crave.batch.drv_deck
# Newton then stalls at the first point of a sweep, and crave must refuse the transient fallback.
/^\.option rshunt=/d
