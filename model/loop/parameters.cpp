#include "parameters.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace lifsynth::model {

namespace {

std::string strip(const std::string& line)
{
    std::string text = line.substr(0, line.find('#'));
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool valid_name(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return !std::isdigit(static_cast<unsigned char>(name.front()));
}

bool to_number(const std::string& word, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

}  // namespace

std::size_t Table::column(const std::string& name) const
{
    for (std::size_t i = 0; i < columns.size(); ++i)
        if (columns[i] == name)
            return i;
    throw ModelError("table has no column " + name);
}

ParameterFile ParameterFile::read(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError("cannot open parameter file " + path);
    return parse(input, path);
}

ParameterFile ParameterFile::parse(std::istream& input, const std::string& source)
{
    ParameterFile file;
    file.source_ = source;
    std::string line;
    std::size_t number = 0;
    Table* open = nullptr;
    std::string open_name;
    std::size_t open_line = 0;

    auto fail = [&](const std::string& what) {
        throw ModelError(source + ":" + std::to_string(number) + ": " + what);
    };

    while (std::getline(input, line)) {
        ++number;
        const std::string text = strip(line);
        if (text.empty())
            continue;
        const std::vector<std::string> words = split(text);

        if (open) {
            if (words.size() == 1 && words[0] == "end") {
                if (open->rows.empty())
                    fail("table " + open_name + " has no rows");
                open = nullptr;
                continue;
            }
            if (words.size() != open->columns.size())
                fail("table " + open_name + " row has " + std::to_string(words.size()) + " fields, expected "
                     + std::to_string(open->columns.size()));
            std::vector<double> row;
            for (const std::string& word : words) {
                double value = 0.0;
                if (!to_number(word, value))
                    fail("'" + word + "' is not a number");
                row.push_back(value);
            }
            open->rows.push_back(row);
            continue;
        }

        if (words[0] == "table") {
            if (words.size() < 3)
                fail("a table needs a name and at least one column");
            if (!valid_name(words[1]))
                fail("bad table name '" + words[1] + "'");
            if (file.tables_.count(words[1]))
                fail("table " + words[1] + " is given twice");
            Table& table = file.tables_[words[1]];
            for (std::size_t i = 2; i < words.size(); ++i) {
                if (!valid_name(words[i]))
                    fail("bad column name '" + words[i] + "'");
                for (const std::string& column : table.columns)
                    if (column == words[i])
                        fail("column " + words[i] + " is given twice");
                table.columns.push_back(words[i]);
            }
            open = &table;
            open_name = words[1];
            open_line = number;
            continue;
        }

        const auto equals = text.find('=');
        if (equals == std::string::npos)
            fail("expected 'name = value' or a table, got '" + text + "'");
        const std::string name = strip(text.substr(0, equals));
        const std::string value_text = strip(text.substr(equals + 1));
        if (!valid_name(name))
            fail("bad name '" + name + "'");
        double value = 0.0;
        if (!to_number(value_text, value))
            fail("value of " + name + " '" + value_text + "' is not a number");
        if (file.scalars_.count(name))
            fail(name + " is given twice");
        file.scalars_[name] = value;
    }
    if (open)
        throw ModelError(source + ":" + std::to_string(open_line) + ": table " + open_name + " has no end");
    if (file.scalars_.empty() && file.tables_.empty())
        throw ModelError(source + ": no parameters");
    return file;
}

double ParameterFile::number(const std::string& name) const
{
    const auto found = scalars_.find(name);
    if (found == scalars_.end())
        throw ModelError(source_ + ": parameter " + name + " is missing");
    asked_[name] = true;
    return found->second;
}

double ParameterFile::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

const Table& ParameterFile::table(const std::string& name) const
{
    const auto found = tables_.find(name);
    if (found == tables_.end())
        throw ModelError(source_ + ": table " + name + " is missing");
    asked_["table " + name] = true;
    return found->second;
}

std::vector<std::string> ParameterFile::unused() const
{
    std::vector<std::string> names;
    for (const auto& entry : scalars_)
        if (!asked_.count(entry.first))
            names.push_back(entry.first);
    for (const auto& entry : tables_)
        if (!asked_.count("table " + entry.first))
            names.push_back("table " + entry.first);
    return names;
}

void ParameterFile::write(std::ostream& output) const
{
    output << std::setprecision(9);
    for (const auto& entry : scalars_)
        output << entry.first << " = " << entry.second << "\n";
    for (const auto& entry : tables_) {
        output << "\ntable " << entry.first;
        for (const std::string& column : entry.second.columns)
            output << " " << column;
        output << "\n";
        for (const auto& row : entry.second.rows) {
            for (std::size_t i = 0; i < row.size(); ++i)
                output << (i ? " " : "") << row[i];
            output << "\n";
        }
        output << "end\n";
    }
}

}  // namespace lifsynth::model
