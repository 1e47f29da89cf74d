`timescale 1ps/1fs

package kunqgen_params;

  real values[string];
  string corner = "";
  bit loaded = 0;
  string path = "";

  function automatic void load();
    int file;
    int line_number = 0;
    string line, name, text;
    real value;
    if (loaded) return;
    loaded = 1;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "params: no +params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "params: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (is_blank(line)) continue;
      if ($sscanf(line, "corner %s", text) == 1) begin
        corner = text;
        continue;
      end
      if ($sscanf(line, "%s %f", name, value) != 2 || !tail_blank(line))
        $fatal(1, "params: %s line %0d cannot be read: %s", path, line_number, line);
      values[name] = value;
    end
    $fclose(file);
  endfunction

  // blank lines and comment lines
  function automatic bit is_blank(string line);
    for (int k = 0; k < line.len(); k++) begin
      if (line[k] == "#") return 1;
      if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r") return 0;
    end
    return 1;
  endfunction

  // exactly two fields on a value line
  function automatic bit tail_blank(string line);
    int fields = 0;
    bit in_field = 0;
    for (int k = 0; k < line.len(); k++) begin
      bit space = line[k] == " " || line[k] == "\t" || line[k] == "\n" || line[k] == "\r";
      if (!space && !in_field) fields++;
      in_field = !space;
    end
    return fields == 2;
  endfunction

  // $realtime multiplied by a constant is made an integer by Verilator 5.046, which floors
  // the time to whole picoseconds, so the models read it through this variable.
  function automatic real now_s();
    real ps;
    ps = $realtime;
    return ps * 1e-12;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit has(string name);
    load();
    return values.exists(name);
  endfunction

  function automatic real get(string name);
    load();
    if (!values.exists(name)) $fatal(1, "params: %s has no %s", path, name);
    return values[name];
  endfunction

  function automatic string band_name(string field, int band);
    return $sformatf("ring_%s_b%02d", field, band);
  endfunction

  function automatic bit band_known(int band);
    return has(band_name("c0", band)) && has(band_name("c1", band)) && has(band_name("c2", band));
  endfunction

  // ring frequency of a band at a control voltage
  function automatic real ring_hz(int band, real vctrl);
    if (!band_known(band)) $fatal(1, "ring: band %0d is unknown in %s", band, path);
    return get(band_name("c0", band)) + vctrl * (get(band_name("c1", band)) + vctrl * get(band_name("c2", band)));
  endfunction

endpackage
