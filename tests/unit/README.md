# Unit tests

Short tests of the project's own measuring code and model: known answers, both orders where a
worst is picked, and missing or garbled inputs that must fail. `make unit` runs them with the
standard library's unittest; CI runs them before the sign-off.
