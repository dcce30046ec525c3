Yield from the tail model
=========================

This report compares the tail model fitted to a short Monte Carlo with long runs of the same hold butterfly, at tt, 27 C and 0.4 V on the schematic. Each sample's SNM is the smaller lobe at the worse of the two write-bitline levels, as in the hold bench. The short run is the one CI fits: 40 samples from seed 1.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - 40-sample fit
     - 1000-sample run
   * - SNM-high mean and sigma (mV)
     - 163.43, 7.70
     - 164.87, 7.28
   * - SNM mean and sigma (mV)
     - 158.14, 4.54
     - 158.35, 4.39
   * - 1% quantile, tail model (mV)
     - 143.60
     - 146.12 (refitted to the long run)
   * - 1% quantile, plain normal fit to the SNM (mV)
     - 147.58
     - 148.13
   * - 1% quantile, 95% interval of the long run (mV)
     -
     - 142.08 to 147.41, the 4th to 18th smallest
   * - 0.1% quantile, tail model (mV)
     - 138.08
     - 140.91 (refitted to the long run)
   * - 0.1% quantile, plain normal fit (mV)
     - 144.11
     - 144.77

The tail model predicted from 40 samples, 143.60 mV, lies inside the 1000-sample run's 95% interval of the 1% quantile. The plain normal fit to the long run, 148.13 mV, lies just above the interval, and the tail model refitted to the long run, 146.12 mV, lies inside it next to the long run's own 1% point of 145.92 mV.

What the sample count can and cannot separate
---------------------------------------------

The interval from 1000 samples is 5.3 mV wide, about 1.2 sigma of the SNM. The two models' 1% quantiles from the long run differ by 2.0 mV, so this run separates them only at the interval's edge, and a different seed could place both inside. The prediction from 40 samples itself has a standard error of 0.33 sigma of SNM high, about 2.5 mV, from the sampling error of its mean and sigma (the variance is sigma^2 (1/40 + z^2/78) with z = -2.575), which is larger than the gap between the models. 1000 samples cannot check the 0.1% quantile, because its interval's lower order statistic would lie below the first sample.

The 10,000-sample run
---------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - 40-sample fit
     - Refitted to 10,000 samples
     - 95% interval of 10,000 samples
   * - 1% quantile, tail model (mV)
     - 143.60
     - 145.28
     - 144.85 to 145.70, the 81st to 121st smallest
   * - 1% quantile, plain normal fit (mV)
     - 147.58
     - 147.83
     -
   * - 0.1% quantile, tail model (mV)
     - 138.08
     - 139.98
     - 136.76 to 140.44, the 4th to 18th smallest
   * - 0.1% quantile, plain normal fit (mV)
     - 144.11
     - 144.40
     -

With 10,000 samples the interval of the 1% quantile shrinks to 0.85 mV, and the two models separate clearly. The tail model refitted to the long run lies inside both intervals, while the plain normal fit lies 2.1 mV above the 1% interval and 4.0 mV above the 0.1% interval, on the optimistic side. The 40-sample prediction of the 0.1% quantile, 138.08 mV, lies inside its interval. Its prediction of the 1% quantile, 143.60 mV, lies 1.25 mV below the interval, within its own standard error of 2.5 mV and on the safe side. That miss is listed in signoff/pending as crave:tail:tt_0.40/q1/n10000.

The paper's model assumes that SNM high and SNM low are independent and alike. In both long runs they have nearly equal means and sigmas, but their correlation is -0.975, far from independent. The model's 1% quantile still lies close to the measured one at this corner.

The interval's order statistics come from the binomial count of samples below the true quantile, with at most 2.5% in each tail. The 4th to 16th smallest of 1000, which the plan quotes, cover only 94.2%, so crave takes the 4th to 18th (97.6%).

How it was run
--------------

``make yield-long`` on commit 39a107b, which runs ``crave yield --runs 40 --long 1000 --workers 6``, took 1 minute 48 seconds on 6 workers. ``make yield-deep`` on the same commit, with ``--long 10000``, took 16 minutes. The long run uses seeds from 100001 on, so it shares no deck with the short run. The refitted figures and the correlation were computed from the run's yield_samples.csv with crave.tail.

What was not run
----------------

Only tt at 0.4 V was run. The extracted cell, the other corners and the retention supply are not in this report.
