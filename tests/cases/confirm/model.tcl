settling_ns {tt 417.3 ss_hot 455.0 ff_cold 390.1}
tail_ua 1.0
