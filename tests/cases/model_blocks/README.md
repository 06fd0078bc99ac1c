Output of benches/model_blocks.sp (model_blocks.txt, model_static.txt, model_loop.dat, model_dcfa.dat, model_kick.dat) and of benches/model_clock.sp (model_clock.dat), copied from the run folder of `signoff sim signoff/isocash.toml model --corner tt` with every leaf drawn and extracted, after the static transfer gained the track state's response to phi_t at each level and the model gained the clock bench.
