* wb_hold stand-in: the reader looks only for this file
