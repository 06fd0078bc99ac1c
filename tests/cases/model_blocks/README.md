Output of benches/model_blocks.sp, written by `signoff sim signoff/isocash.toml model --corner tt` on the extracted core.
