Output of benches/model_blocks.sp (model_blocks.txt, model_static.txt, model_loop.dat, model_dcfa.dat), copied from the run folder of `signoff sim signoff/isocash.toml model --corner tt` with every leaf drawn and extracted, after the static transfer gained x's move and the held current's transconductance at each level and the bench gained x_coupling.
