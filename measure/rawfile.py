# ngspice raw file reader

import numpy

from measure import MeasureError, data_path


class Plot:
    def __init__(self, name, variables, values):
        self.name = name
        self.variables = variables
        self.values = values
        self.index = {variable: column for column, variable in enumerate(variables)}

    def __contains__(self, variable):
        return variable.lower() in self.index

    def __getitem__(self, variable):
        column = self.index.get(variable.lower())
        if column is None:
            raise MeasureError(f"the raw file's plot '{self.name}' has no {variable}")
        return self.values[:, column]

    def voltage(self, node):
        return self[f"v({node})"]


def read_header(file, path):
    header = {}
    variables = []
    while True:
        line = file.readline()
        if not line:
            return None
        text = line.decode("latin-1").rstrip("\r\n")
        if not text.strip():
            continue
        key, _, rest = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                count = int(header.get("no. variables", "0"))
            except ValueError:
                raise MeasureError(f"{path}: variable count '{header['no. variables']}' is not a number") from None
            for _ in range(count):
                fields = file.readline().decode("latin-1").split()
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable list")
                variables.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            header["format"] = key
            return header, variables
        header[key] = rest.strip()


def read_plots(name):
    """Every plot of a binary ngspice raw file with real data."""
    path = data_path(name)
    try:
        file = open(path, "rb")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    plots = []
    with file:
        while True:
            found = read_header(file, path)
            if found is None:
                break
            header, variables = found

            # Check the format before reading numbers
            try:
                count = int(header["no. variables"])
                points = int(header["no. points"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: header without variable or point count") from None
            if header["format"] != "binary":
                raise MeasureError(f"{path}: ascii raw files are not read, write with filetype=binary")
            if "complex" in header.get("flags", "").lower():
                raise MeasureError(f"{path}: complex data is not read")
            if count != len(variables) or count == 0 or points == 0:
                raise MeasureError(f"{path}: {len(variables)} variables listed, {count} declared, {points} points")

            # Read the points, which ngspice writes one after another
            data = numpy.fromfile(file, dtype="<f8", count=count * points)
            if data.size != count * points:
                raise MeasureError(f"{path}: data ends after {data.size // count} of {points} points")
            plots.append(Plot(header.get("plotname", ""), variables, data.reshape(points, count)))

    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


def read_transient(name):
    plots = [plot for plot in read_plots(name) if plot.variables[0] == "time"]
    if not plots:
        raise MeasureError(f"{data_path(name)} holds no transient plot")
    plot = plots[-1]
    time = plot["time"]
    if numpy.any(numpy.diff(time) < 0) or not numpy.all(numpy.isfinite(plot.values)):
        raise MeasureError(f"{data_path(name)}: time runs backwards or a value is not finite")
    return plot
