# Made-up corner table that is not valid TOML

[tt
models = "models/tt.pm"
