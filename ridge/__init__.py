"""Ridge product code: the latch-array model, the entropy estimator, the trim search and bench measurements."""
