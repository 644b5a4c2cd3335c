// BIT FILE
// One bit a line, as scripts/tone_bitstream.py writes it, // lines skipped
localparam int BIT_LIMIT = 65536;

logic bits [BIT_LIMIT];
int   bit_count;

task automatic load_bits(input string path);
  int file;
  string line;
  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "cannot open bitstream '%s'", path);
  bit_count = 0;
  while ($fgets(line, file)) begin
    if (line.len() >= 2 && line.substr(0, 1) == "//") continue;
    if (line == "0\n" || line == "1\n" || line == "0" || line == "1") begin
      if (bit_count == BIT_LIMIT) $fatal(1, "'%s' holds over %0d bits", path, BIT_LIMIT);
      bits[bit_count++] = line[0] == "1";
    end else begin
      $fatal(1, "bad line after bit %0d in '%s': %s", bit_count, path, line);
    end
  end
  $fclose(file);
endtask
