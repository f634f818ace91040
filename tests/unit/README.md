# Unit tests

Short tests of the project's own measuring code and model: known answers, both orders where a
worst is picked, and missing or garbled inputs that must fail. One more test runs `lq_qtrim` in
Icarus on every sequence of six decisions and holds its trial codes and final trim equal to the
quad bench's trim search, read from the deck. `make unit` runs them with the standard library's
unittest; CI runs them before the sign-off.
