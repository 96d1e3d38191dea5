// Test checks and case runner
#pragma once

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace rudi_test {

class CaseFailure : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Checks
inline void check(bool condition, const std::string& message)
{
    if (!condition)
        throw CaseFailure(message);
}

inline void check_near(double value, double expected, double tolerance, const std::string& name, int digits = 6)
{
    if (!(std::fabs(value - expected) <= tolerance)) {
        std::ostringstream text;
        text.precision(digits);
        text << name << " = " << value << ", expected " << expected << " +- " << tolerance;
        throw CaseFailure(text.str());
    }
}

template <class Error>
void check_throws(const std::function<void()>& action, const std::string& needle, const std::string& name)
{
    try {
        action();
    } catch (const Error& error) {
        std::string message = error.what();
        check(message.find(needle) != std::string::npos,
              name + ": message '" + message + "' does not contain '" + needle + "'");
        return;
    }
    throw CaseFailure(name + ": no error raised");
}

inline std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// Figures printed as "name = value" lines
inline std::map<std::string, double> figures(const std::string& out)
{
    std::map<std::string, double> result;
    std::istringstream lines(out);
    std::string name;
    std::string equals;
    double value = 0.0;
    while (lines >> name >> equals >> value)
        result[name] = value;
    return result;
}

inline double figure(const std::map<std::string, double>& table, const std::string& name)
{
    auto found = table.find(name);
    check(found != table.end(), "no figure " + name);
    return found->second;
}

// Tool runs
struct ToolRun {
    int status = -1;
    std::string out;
    std::string err;
};

inline double figure(const ToolRun& run, const std::string& name)
{
    auto table = figures(run.out);
    auto found = table.find(name);
    check(found != table.end(), "no figure " + name + " (stderr: " + run.err + ")");
    return found->second;
}

// Command-line tool whose output goes through files in the suite's work folder
class Tool {
public:
    Tool(std::string path, std::string work_dir) : path_(std::move(path)), work_dir_(std::move(work_dir)) {}

    ToolRun run(const std::string& arguments) const
    {
        check(std::filesystem::exists(path_), path_ + " is not built");
        std::string out_path = work_dir_ + "tool_stdout.txt";
        std::string err_path = work_dir_ + "tool_stderr.txt";
        std::string command = path_ + " " + arguments + " >" + out_path + " 2>" + err_path;
        int raw = std::system(command.c_str());
        ToolRun result;
        result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
        result.out = read_text(out_path);
        result.err = read_text(err_path);
        return result;
    }

    void check_fails(const std::string& arguments, int status, const std::string& needle) const
    {
        ToolRun result = run(arguments);
        check(result.status == status, "exit " + std::to_string(result.status) + ", expected " +
                                           std::to_string(status) + " for: " + arguments);
        check(result.out.empty(), "figures printed on failure: " + result.out);
        check(result.err.find(needle) != std::string::npos,
              "stderr '" + result.err + "' does not name '" + needle + "'");
    }

private:
    std::string path_;
    std::string work_dir_;
};

// Case runner
struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::set<std::string> listed_misses(const std::string& path)
{
    std::set<std::string> names;
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string name;
        if (words >> name && name[0] != '#')
            names.insert(name);
    }
    return names;
}

// Run every case and print one line each, then the totals. A listed miss that
// fails is reported but not counted as a failure.
inline int run_cases(const std::vector<Case>& cases, const std::set<std::string>& misses = {})
{
    int passed = 0;
    int failed = 0;
    std::vector<std::string> missed;
    for (const auto& test : cases) {
        std::string error;
        try {
            test.body();
        } catch (const std::exception& failure) {
            error = failure.what();
            if (error.empty())
                error = "failed";
        }

        if (error.empty()) {
            ++passed;
            std::cout << "pass  " << test.name;
            if (misses.count(test.name))
                std::cout << " (listed as a miss, now passes)";
            std::cout << std::endl;
        } else if (misses.count(test.name)) {
            missed.push_back(test.name);
            std::cout << "miss  " << test.name << ": " << error << std::endl;
        } else {
            ++failed;
            std::cout << "FAIL  " << test.name << ": " << error << std::endl;
        }
    }

    if (!missed.empty()) {
        std::cout << "listed misses: " << missed.size();
        for (const auto& name : missed)
            std::cout << ' ' << name;
        std::cout << std::endl;
    }
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}

}  // namespace rudi_test
