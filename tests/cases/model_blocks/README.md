Output of benches/model_blocks.sp (model_blocks.txt, model_static.txt, model_loop.dat, model_dcfa.dat), copied from the run folder of `signoff sim signoff/isocash.toml model --corner tt` with every leaf drawn and extracted, after the static transfer gained the track state's response to phi_t at each level. The deck's sweep of that response (model_kick.dat) and the clock bench's transient (model_clock.dat) are long waveforms, so the tests write synthetic ones with a known answer in their place.
