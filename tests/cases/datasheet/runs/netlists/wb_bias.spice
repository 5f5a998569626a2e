* wb_bias stand-in: the reader looks only for this file
