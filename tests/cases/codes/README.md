Codes files for the tests of lane::read_codes, written by hand in the format that the logic harness writes.
