# logic: status word two bits short, register fields shifted

The first `lq_ctrl` packed its 64-bit status word as one concatenation whose fields added up to
62 bits. The assignment widened it silently at the top, so every field above bit 13 sat two bits
lower than the register map says. Neither Icarus nor Yosys (read_slang, also with -Weverything)
warned. The logic bench's case `ndiv_write_while_locked` found it when it read STATUS and RESULT
over APB after the new lock: the band read as 8 and the trim as 8 where the pins showed 34 and
the trimmed code.

Each field is now assigned to its own bit range, one line a field, with every unused range
written out as zero, so a field's place can be read against the register map line by line. The
same case reads the band, trim, state and lock flag back over APB and passes.
